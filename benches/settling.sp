springmass settling: alternating +-32 fF frames at 250 kHz, then with phases four times longer
.include cells/springmass.spice
.include benches/fixture.spice
.param period=4u

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrnsf rnsf_en 0 {vdd}
verr verr 0 0

* +32 and -32 fF frames, changed early in phase 1a
vdcf dcf 0 pwl(0 32 {period/2+100n} 32 {period/2+101n} -32 {1.5*period+100n} -32 {1.5*period+101n} 32
+ {2.5*period+100n} 32 {2.5*period+101n} -32 {3.5*period+100n} -32 {3.5*period+101n} 32
+ {4.5*period+100n} 32 {4.5*period+101n} -32 {5.5*period+100n} -32 {5.5*period+101n} 32)

xbench clk rnsf_en dcf verr outp outn valid vdd vddb vss testbench
* cmctl and the outputs start near their settled levels at each corner, so that the sense
* capacitors hold their settled charge and the warm-up is short (startup covers power-up)
* The timer's held level and ramp start empty, as after power-up. From the operating point
* the held level sits near the top of its range and the timer can lock one frame late.
* The macro is extracted flat, so these two nodes go by their flat names.
.ic v(xbench.xdut.cmctl)={0.461 + 1.97*(vdd - 1.71)} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xbench.xdut.xclock_held)=0 v(xbench.xdut.xclock_ramp)=0

.save v(valid) v(outp) v(outn) v(dcf) v(xbench.xdut.az) v(xbench.xdut.rst) v(xbench.xdut.p2)
.tran 10n {7.5*period}

.control
set wr_singlescale
set wr_vecnames
run
let az = v(xbench.xdut.az)
let rst = v(xbench.xdut.rst)
let p2 = v(xbench.xdut.p2)
wrdata settling_fast.txt v(valid) v(outp) v(outn) v(dcf) az rst p2
alterparam period=16u
reset
run
let az = v(xbench.xdut.az)
let rst = v(xbench.xdut.rst)
let p2 = v(xbench.xdut.p2)
wrdata settling_slow.txt v(valid) v(outp) v(outn) v(dcf) az rst p2
.endc
.end
