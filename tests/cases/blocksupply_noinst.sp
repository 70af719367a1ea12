* top with no block instance
.subckt small AVDD AVSS IN OUT
R1     IN   OUT  1k
.ends small
