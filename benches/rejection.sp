springmass rejection: +-2 mV on vrstp during the clock's high half, RNSF off then on
.include cells/springmass.spice
.include benches/fixture.spice
.param period=4u
.param rnsf=0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrnsf rnsf_en 0 {rnsf*vdd}
vdcf dcf 0 0

* error alternates +2 mV and -2 mV from frame to frame, high half only
verrp verr verrm pulse(0 2m {period/2} 1n 1n {period/2-2n} {2*period})
verrm verrm 0 pulse(0 -2m {1.5*period} 1n 1n {period/2-2n} {2*period})
xbench clk rnsf_en dcf verr outp outn valid vdd vddb vss testbench
* cmctl and the outputs start near their settled levels at each corner, so that the sense
* capacitors hold their settled charge and the warm-up is short (startup covers power-up)
* The timer's held level and ramp start empty, as after power-up. From the operating point
* the held level sits near the top of its range and the timer can lock one frame late.
* The macro is extracted flat, so these two nodes go by their flat names.
.ic v(xbench.xdut.cmctl)={0.461 + 1.97*(vdd - 1.71)} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xbench.xdut.xclock_held)=0 v(xbench.xdut.xclock_ramp)=0

.save v(valid) v(outp) v(outn) v(clk) v(verr)
.tran 10n {7.5*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata rejection_off.txt v(valid) v(outp) v(outn) v(clk) v(verr)
alterparam rnsf=1
reset
run
wrdata rejection_on.txt v(valid) v(outp) v(outn) v(clk) v(verr)
.endc
.end
