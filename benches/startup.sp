springmass startup: supply ramp with the clock running, output common mode at each valid edge
.include cells/springmass.spice
.include benches/fixture.spice
.param period=4u

vdd vdd 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrnsf rnsf_en 0 pwl(0 0 1u {vdd})
verr verr 0 0
vdcf dcf 0 0

xbench clk rnsf_en dcf verr outp outn valid vdd vddb vss testbench

.save v(valid) v(outp) v(outn) v(vdd)
.tran 10n {21.5*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(valid) v(outp) v(outn) v(vdd)
.endc
.end
