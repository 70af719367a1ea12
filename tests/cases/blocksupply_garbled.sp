* top with a card that the rewrite does not know
.subckt small AVDD AVSS IN OUT
XONE   AVDD AVSS IN  OUT  first
.model nch nmos
.ends small
