cmfb block: share of a common-mode error that one refresh removes
.include cells/cmfb.spice
.param delta=50m
.param level={0.461 + 1.97*(vdd - 1.71)}

vdd vdd 0 {vdd}
vss vss 0 0

* phases through gates like the clock generator's: precharge, 20 ns apart, then one refresh
* as long as phase 1
vcmp cmp_n 0 pwl(0 0 200n 0 201n {vdd})
vp1e p1e 0 pwl(0 0 220n 0 221n {vdd} 820n {vdd} 821n 0)
xcmp cmp_n vss vss vdd vdd cmp sky130_fd_sc_hd__inv_1
xcmp_b cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1
xcmc_b p1e vss vss vdd vdd cmc_b sky130_fd_sc_hd__inv_1
xcmc cmc_b vss vss vdd vdd cmc sky130_fd_sc_hd__inv_1
cwcmp cmp 0 20f
cwcmpb cmp_b 0 20f
cwcmc cmc 0 20f
cwcmcb cmc_b 0 20f

* outputs delta above vcmo, from the second stage inside its Miller loop (about 10 kOhm),
* loaded by the 1 pF samplers
vout out 0 {vdd/2 + delta}
routp out outp 10k
routn out outn 10k
cloadp outp 0 1p
cloadn outn 0 1p

* vcmo from the bias tree's divider and decoupling, vbcm from the servo
vcmo vcmo0 0 {vdd/2}
rcmo vcmo0 vcmo 457k
ccmo vcmo 0 5p
vbcm vbcm0 0 {level}
rbcm vbcm0 vbcm 10meg

* In the converter the common-mode loop holds cmctl and moves the outputs, so the amplifier's
* load gates take no part in the refresh. Here the outputs are held instead, and cmctl keeps
* only the block's own capacitance and a 1 GOhm anchor at its settled level.
rcmctl cmctl vbcm0 1g

xdut outp outn cmctl vcmo vbcm cmc cmc_b cmp cmp_b vdd vss cmfb

.tran 1n 830n

.control
set num_threads=1
save v(outp) v(outn) v(cmctl) v(vcmo) v(vbcm)

* error on the sense capacitors before the refresh and at its end, with the switches still on
run
let error = (v(outp) + v(outn))/2 - v(cmctl) - v(vcmo) + v(vbcm)
meas tran error_before find error at=210n
meas tran error_after find error at=815n
set before_high = "$&error_before"
set after_high = "$&error_after"

* same with the error's sign turned
alterparam delta=-50m
reset
run
let error = (v(outp) + v(outn))/2 - v(cmctl) - v(vcmo) + v(vbcm)
meas tran error_before find error at=210n
meas tran error_after find error at=815n

* The switches' channel charge lands on the island alike in both runs, so the difference of
* the two runs gives the capacitor ratio and their mean the charge's own offset.
let refresh_fraction = 1 - (error_after - $after_high)/(error_before - $before_high)
let refresh_offset_mv = 1000*(error_after + $after_high)/2
print refresh_fraction refresh_offset_mv
.endc
.end
