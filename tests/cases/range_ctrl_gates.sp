range_ctrl gate netlist: reset, then en_req in high range, at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/logic/range_ctrl.spice
.temp 27
.options method=gear reltol=1e-3 chgtol=1e-15

* SUPPLY AND HOST INPUTS
* clock of 32.552 ns with 0.2 ns edges; rst_n released at 100 ns, en_req at 200 ns
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 10n 0.2n 0.2n 16.076n 32.552n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n 1.2)
vhi range_hi 0 1.2
vreq en_req 0 pwl(0 0 200n 0 200.2n 1.2)

xctrl clk rst_n range_hi en_req seg3 seg2 seg1 seg0 clamp_lo en pass_en vdd 0 range_ctrl

* LOADS
* the bias block's level-shifter inputs and the segment NAND gates, about 5 fF each
cseg3 seg3 0 5f
cseg2 seg2 0 5f
cseg1 seg1 0 5f
cseg0 seg0 0 5f
cclamp clamp_lo 0 5f
cen en 0 5f
cpass pass_en 0 5f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
* 1.2 us covers reset and the start of the bias wait; a full power-up to high range
* needs 9.5 us (tstop), about an hour on one thread
tran 0.1n 1.2u
meas tran clamp_reset find v(clamp_lo) at=90n
meas tran en_reset find v(en) at=90n
meas tran seg0_reset find v(seg0) at=90n
meas tran en_rise_ns when v(en)=0.6 rise=1
meas tran pass_end find v(pass_en) at=1.2u
meas tran seg3_end find v(seg3) at=1.2u
meas tran clamp_end find v(clamp_lo) at=1.2u
let en_delay_cycles = (en_rise_ns - 200n) / 32.552n
print en_delay_cycles

* the RTL raises en on the third clock edge after en_req (two synchroniser stages),
* and holds pass_en, the segments and the clamp through the 256-cycle bias wait
* ngspice takes > and < for redirection, so the comparisons are written gt and lt
let held = clamp_reset gt 1.0 and en_reset lt 0.2 and seg0_reset lt 0.2
let started = en_delay_cycles gt 1.5 and en_delay_cycles lt 4
let waiting = pass_end lt 0.2 and seg3_end lt 0.2 and clamp_end gt 1.0
if held and started and waiting
  echo gates_check passed
else
  echo gates_check failed
end
.endc
.end
