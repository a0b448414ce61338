* Generator case: the tap primitive with a signal port it cannot draw. bxgen must fail
* (lef: port A has no Metal1) and write no file; it leaves the GDS behind (reported to the lead).
.subckt bx_tap VDD VSS A
.ends bx_tap
