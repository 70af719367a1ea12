* ==============================================================================
* offset.sp               Offset amplitude and plate mean at x = 0
* ==============================================================================
* The amplitude is read at 25 us. At ss_cold, seeds 1, 2, 3 and 13 read the
* same amplitude at 25 us as at 50 us within 0.011 mV (0.01% FS).

.param x = 0 cp = 10p ramp = 0
.include fixture.sp

.control
save v(vout) v(exc) v(xdut.vmid) v(avdd)

* The plate mean follows the servo for about 60 us after the bench start
* (ringing at ss_cold), so the run goes on to 60 us for it alone.
tran 20n 60u 0 200n

* offset amplitude
meas tran high avg v(vout) from=21.5u to=22.5u
meas tran low  avg v(vout) from=24u   to=25u
let amp = 1000*(high - low)/2
let offset = 100*amp/108
echo "amp_x0_mv = $&amp"
echo "offset_pct_fs = $&offset"

* plate mean and triangle ends over the last clock period
meas tran plate  avg v(exc)       from=55u to=60u
meas tran mid    avg v(xdut.vmid) from=55u to=60u
meas tran supply avg v(avdd)      from=55u to=60u
meas tran top    max v(exc)       from=55u to=60u
meas tran bottom min v(exc)       from=55u to=60u
let plate_mean = 1000*(plate - mid)
let top_room = 1000*(supply - top)
let bottom_room = 1000*bottom
echo "plate_mean_mv = $&plate_mean"
echo "plate_top_room_mv = $&top_room"
echo "plate_bottom_room_mv = $&bottom_room"
.endc
.end
