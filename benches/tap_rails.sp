* tap_rails: the extracted bx_tap between its rails at vdd (a stated bench for a cell with no
* logic). Figure: i_rails_pa, the DC current that VDD drives into the tap, in pA.
Xtap vdd 0 bx_tap
Vdd vdd 0 {vdd}
.op
.control
op
let i_pa = abs(i(Vdd)) * 1e12
echo "i_rails_pa = $&i_pa"
.endc
.end
