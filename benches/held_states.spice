* running converter and a held copy of its core, for the loop and noise testbenches

.param period=4u
.param s_az=0 s_rst=0 s_p1=0 s_p2=0 s_p3=1 s_rnsf=1

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* running converter
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrnsf rnsf_en 0 {vdd}
verr verr 0 0
vdcf dcf 0 0
xbench clk rnsf_en dcf verr outp outn valid vdd vddb vss testbench
* cmctl and the outputs start near their settled levels at each corner, so that the sense
* capacitors hold their settled charge and the warm-up is short (startup covers power-up)
* The timer's held level and ramp start empty, as after power-up. From the operating point
* the held level sits near the top of its range and the timer can lock one frame late.
* The macro is extracted flat, so these two nodes go by their flat names.
.ic v(xbench.xdut.cmctl)={0.461 + 1.97*(vdd - 1.71)} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xbench.xdut.xclock_held)=0 v(xbench.xdut.xclock_ramp)=0

* held copy: phase lines from bench sources
vhaze haze 0 {vdd*s_az}
vhaz haz 0 {vdd*s_az}
vhrst hrst 0 {vdd*s_rst}
vhp1e hp1e 0 {vdd*s_p1}
vhp1eb hp1eb 0 {vdd*(1-s_p1)}
vhp12 hp12 0 {vdd*(1-s_p3)}
vhp12b hp12b 0 {vdd*s_p3}
vhp2 hp2 0 {vdd*s_p2}
vhp2b hp2b 0 {vdd*(1-s_p2)}
vhp13 hp13 0 {vdd*(1-s_p2)}
vhp13b hp13b 0 {vdd*s_p2}
vhp3 hp3 0 {vdd*s_p3}
vhp3b hp3b 0 {vdd*(1-s_p3)}
vhn2 hn2 0 {vdd*s_p2*s_rnsf}
vhn2b hn2b 0 {vdd*(1-s_p2*s_rnsf)}
vhn13 hn13 0 {vdd*(1-s_p2*s_rnsf)}
vhn13b hn13b 0 {vdd*s_p2*s_rnsf}
vhnbr hnbr 0 {vdd*(1-s_p3*s_rnsf)}
vhnbs hnbs 0 {vdd*s_p3*s_rnsf}
vhcmc hcmc 0 {vdd*s_p1}
vhcmcb hcmcb 0 {vdd*(1-s_p1)}
vhcmp hcmp 0 {vdd*(1-s_p1)}
vhcmpb hcmpb 0 {vdd*s_p1}
vhvalid hvalid 0 {vdd*s_p3}
xheld hgp hgn hgpn hgnn hcm hcmn hinp hinn houtp houtn haze haz hrst hp1e hp1eb hp12 hp12b
+ hp2 hp2b hp13 hp13b hp3 hp3b hn2 hn2b hn13 hn13b hnbr hnbs hcmc hcmcb hcmp hcmpb hvalid
+ vdd vddb vss heldbench

* Anchors on the nodes that float in the held states. 1 Gohm, not 1 Tohm, because switch and
* junction leakage of a fraction of a pA moved 1 Tohm anchors by hundreds of mV. Their poles
* (about 40 Hz on the gates, 400 Hz on cmctl) stay under the amplifier's open-loop pole, and
* they are noiseless so that .noise counts only the circuit.
rainp hinp ainp 1G noisy=0
rainn hinn ainn 1G noisy=0
ragp hgpn agp 1G noisy=0
ragn hgnn agn 1G noisy=0
racm hcmn acm 1G noisy=0
vainp ainp 0 0.6
vainn ainn 0 0.6
vagp agp 0 0.5
vagn agn 0 0.5
vacm acmbase 0 0.9

* cmctl's anchor level follows a bench servo that holds the held copy's output common mode at
* the running converter's level, because an output common-mode gain of several hundred turns
* a 1 mV anchor error into a railed output. Its pole near 1e-7 Hz leaves every AC sweep alone.
vaoc aoc 0 0.9
boc ocerr 0 v = (v(houtp) + v(houtn))/2 - v(aoc)
rlp ocerr oclp 1meg noisy=0
clp oclp 0 1
bacm acm 0 v = v(acmbase) + 1000*v(oclp)

* injection points: a side (amplifier) to b side (network)
vzp hgp hgpn dc 0 ac 0
vzn hgn hgnn dc 0 ac 0
izp 0 hgpn dc 0 ac 0
izn 0 hgnn dc 0 ac 0
vzc hcm hcmn dc 0 ac 0
izc 0 hcmn dc 0 ac 0
