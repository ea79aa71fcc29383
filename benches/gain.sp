springmass gain: dC = -20, -10, 0, 10, 20 fF frames after three warm-up frames
.include cells/springmass.spice
.include benches/fixture.spice
.param period=4u

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrnsf rnsf_en 0 {vdd}
verr verr 0 0

* warm-up at 0 fF, then one frame per step, changed early in phase 1a
vdcf dcf 0 pwl(0 0 {2.5*period+100n} 0 {2.5*period+101n} -20 {3.5*period+100n} -20 {3.5*period+101n} -10
+ {4.5*period+100n} -10 {4.5*period+101n} 0 {5.5*period+100n} 0 {5.5*period+101n} 10
+ {6.5*period+100n} 10 {6.5*period+101n} 20)

xbench clk rnsf_en dcf verr outp outn valid vdd vddb vss testbench
* cmctl and the outputs start near their settled levels at each corner, so that the sense
* capacitors hold their settled charge and the warm-up is short (startup covers power-up)
* The timer's held level and ramp start empty, as after power-up. From the operating point
* the held level sits near the top of its range and the timer can lock one frame late.
* The macro is extracted flat, so these two nodes go by their flat names.
.ic v(xbench.xdut.cmctl)={0.461 + 1.97*(vdd - 1.71)} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xbench.xdut.xclock_held)=0 v(xbench.xdut.xclock_ramp)=0

.save v(valid) v(outp) v(outn) v(dcf)
.tran 10n {7.6*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata gain.txt v(valid) v(outp) v(outn) v(dcf)
.endc
.end
