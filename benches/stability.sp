springmass stability: loop gains in the held phase states, anchored at a running transient's levels
.include cells/springmass.spice
.include benches/fixture.spice
.include benches/held_states.spice

* inner loops: test currents across the transistors that open them
ifirstcm xheld.xcore.xamp.loadgate vdd dc 0 ac 0
iservo xheld.xcore.xamp.servomirror xheld.xcore.xamp.servotail dc 0 ac 0

* The cells can't be split for a series injection, so these loops are opened at one
* transistor's gate transconductance. Its value at the terminals is 0.01 to 0.05 % under the
* model's gm, which matters at a servo loop gain near 100 dB, so it is read from a copy of the
* transistor biased at the held levels. The copies must match the amplifier's devices.
vsensemirrordrain sensemirrordrain 0 0
vsensemirrorgate sensemirrorgate 0 0 ac 1
vsensemirrorsource sensemirrorsource 0 0
vsensemirrorbody sensemirrorbody 0 0
xsensemirrorcopy sensemirrordrain sensemirrorgate sensemirrorsource sensemirrorbody sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vservoadrain servoadrain 0 0
vservoagate servoagate 0 0 ac 1
vservoasource servoasource 0 0
vservoabody servoabody 0 0
xservoacopy servoadrain servoagate servoasource servoabody sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.tran 10n {3.5*period}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xbench.inp) v(xbench.inn) v(xbench.xdut.gatep) v(xbench.xdut.gaten) v(xbench.xdut.cmctl)
run
save all

* end-of-phase levels in the third frame
meas tran az_inp find v(xbench.inp) at=2.5*4u+0.35u
meas tran az_inn find v(xbench.inn) at=2.5*4u+0.35u
meas tran az_gp find v(xbench.xdut.gatep) at=2.5*4u+0.35u
meas tran az_gn find v(xbench.xdut.gaten) at=2.5*4u+0.35u
meas tran az_cm find v(xbench.xdut.cmctl) at=2.5*4u+0.35u
meas tran az_op find v(outp) at=2.5*4u+0.35u
meas tran az_on find v(outn) at=2.5*4u+0.35u
meas tran ni_inp find v(xbench.inp) at=3*4u-60n
meas tran ni_inn find v(xbench.inn) at=3*4u-60n
meas tran ni_gp find v(xbench.xdut.gatep) at=3*4u-60n
meas tran ni_gn find v(xbench.xdut.gaten) at=3*4u-60n
meas tran ni_cm find v(xbench.xdut.cmctl) at=3*4u-60n
meas tran ni_op find v(outp) at=3*4u-60n
meas tran ni_on find v(outn) at=3*4u-60n
meas tran p3_inp find v(xbench.inp) at=3.5*4u-60n
meas tran p3_inn find v(xbench.inn) at=3.5*4u-60n
meas tran p3_gp find v(xbench.xdut.gatep) at=3.5*4u-60n
meas tran p3_gn find v(xbench.xdut.gaten) at=3.5*4u-60n
meas tran p3_cm find v(xbench.xdut.cmctl) at=3.5*4u-60n
meas tran p3_op find v(outp) at=3.5*4u-60n
meas tran p3_on find v(outn) at=3.5*4u-60n
let tran_az_gatecm = (az_gp + az_gn)/2
let tran_az_outcm = (az_op + az_on)/2
let tran_ni_outcm = (ni_op + ni_on)/2
let tran_ni_gatecm = (ni_gp + ni_gn)/2
let tran_p3_outcm = (p3_op + p3_on)/2
let tran_p3_outdm = p3_op - p3_on
let tran_p3_gatecm = (p3_gp + p3_gn)/2
print tran_az_gatecm tran_ni_outcm tran_ni_gatecm tran_p3_outcm tran_p3_outdm tran_p3_gatecm
set v_az_inp = "$&az_inp"
set v_az_inn = "$&az_inn"
set v_az_gp = "$&az_gp"
set v_az_gn = "$&az_gn"
set v_az_cm = "$&az_cm"
set v_az_oc = "$&tran_az_outcm"
set v_ni_inp = "$&ni_inp"
set v_ni_inn = "$&ni_inn"
set v_ni_gp = "$&ni_gp"
set v_ni_gn = "$&ni_gn"
set v_ni_cm = "$&ni_cm"
set v_ni_oc = "$&tran_ni_outcm"
set v_p3_inp = "$&p3_inp"
set v_p3_inn = "$&p3_inn"
set v_p3_gp = "$&p3_gp"
set v_p3_gn = "$&p3_gn"
set v_p3_cm = "$&p3_cm"
set v_p3_oc = "$&tran_p3_outcm"
let sh_gp = az_gp - 0.16
let sh_gn = az_gn - 0.16
set v_sh_gp = "$&sh_gp"
set v_sh_gn = "$&sh_gn"

* phase 3 held: differential loop
alter vainp dc = $v_p3_inp
alter vainn dc = $v_p3_inn
alter vagp dc = $v_p3_gp
alter vagn dc = $v_p3_gn
alter vacm dc = $v_p3_cm
alter vaoc dc = $v_p3_oc
op
let dc_p3_outcm = (v(houtp) + v(houtn))/2
let dc_p3_outdm = v(houtp) - v(houtn)
let dc_p3_gatecm = (v(hgp) + v(hgn))/2
print dc_p3_outcm dc_p3_outdm dc_p3_gatecm
alter vsensemirrordrain dc = v(xheld.xcore.xamp.loadgate)
alter vsensemirrorgate dc = v(xheld.xcore.xamp.sense)
alter vsensemirrorsource dc = v(vdd)
alter vsensemirrorbody dc = v(vdd)
alter vservoadrain dc = v(xheld.xcore.xamp.servomirror)
alter vservoagate dc = v(xheld.xcore.xamp.replica)
alter vservoasource dc = v(xheld.xcore.xamp.servotail)
alter vservoabody dc = v(vdd)
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 1k 1g
let tv = -(v(hgpn) - v(hgnn))/(v(hgp) - v(hgn))
set tvplot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 1k 1g
let ix = -(i(vzp) - i(vzn))
let iy = 1 + i(vzp) - i(vzn)
* iy is the current into the network side, so Ti = iy/ix here (no loop gain gives Tv Ti = 1)
let ti = iy/ix
let tt = ({$tvplot}.tv * ti - 1)/({$tvplot}.tv + ti + 2)
let x = 0*tt + 1
let y = -tt
wrdata stab_dm.txt x y
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* phase 3 held: common-mode loop
alter @vzc[acmag] = 1
ac dec 20 1k 1g
let tv = -v(hcmn)/v(hcm)
set tvplot = $curplot
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 20 1k 1g
let ix = -i(vzc)
let iy = 1 + i(vzc)
let ti = iy/ix
let tt = ({$tvplot}.tv * ti - 1)/({$tvplot}.tv + ti + 2)
let x = 0*tt + 1
let y = -tt
wrdata stab_cm.txt x y
alter @izc[acmag] = 0

* phase 3 held: first-stage common-mode loop, opened at the sense mirror
* A test current i across the transistor acts as i/g in series with its gate.
alter @ifirstcm[acmag] = 1
ac dec 20 0.1 1g
let g = real(-i(vsensemirrordrain))
let y = v(xheld.xcore.xamp.sense)
let x = y + 1/g[0]
wrdata stab_firstcm.txt x y
alter @ifirstcm[acmag] = 0

* phase 3 held: vbcm servo, opened at the servo input
alter @iservo[acmag] = 1
ac dec 20 0.1 1g
let g = real(-i(vservoadrain))
let y = v(xheld.xcore.xamp.replica)
let x = y + 1/g[0]
wrdata stab_servo.txt x y
alter @iservo[acmag] = 0

* phase 3 held, gates 160 mV under the autozero level
alter vagp dc = $v_sh_gp
alter vagn dc = $v_sh_gn
op
let dc_sh_outcm = (v(houtp) + v(houtn))/2
let dc_sh_outdm = v(houtp) - v(houtn)
let dc_sh_gatecm = (v(hgp) + v(hgn))/2
print dc_sh_outcm dc_sh_outdm dc_sh_gatecm
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 1k 1g
let tv = -(v(hgpn) - v(hgnn))/(v(hgp) - v(hgn))
set tvplot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 1k 1g
let ix = -(i(vzp) - i(vzn))
let iy = 1 + i(vzp) - i(vzn)
let ti = iy/ix
let tt = ({$tvplot}.tv * ti - 1)/({$tvplot}.tv + ti + 2)
let x = 0*tt + 1
let y = -tt
wrdata stab_shift.txt x y
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* phase 2 held: noise-integration loop
alterparam s_p3 = 0
alterparam s_p2 = 1
reset
alter vainp dc = $v_ni_inp
alter vainn dc = $v_ni_inn
alter vagp dc = $v_ni_gp
alter vagn dc = $v_ni_gn
alter vacm dc = $v_ni_cm
alter vaoc dc = $v_ni_oc
op
let dc_ni_outcm = (v(houtp) + v(houtn))/2
let dc_ni_outdm = v(houtp) - v(houtn)
let dc_ni_gatecm = (v(hgp) + v(hgn))/2
print dc_ni_outcm dc_ni_outdm dc_ni_gatecm
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 1k 1g
let tv = -(v(hgpn) - v(hgnn))/(v(hgp) - v(hgn))
set tvplot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 1k 1g
let ix = -(i(vzp) - i(vzn))
let iy = 1 + i(vzp) - i(vzn)
let ti = iy/ix
let tt = ({$tvplot}.tv * ti - 1)/({$tvplot}.tv + ti + 2)
let x = 0*tt + 1
let y = -tt
wrdata stab_ni.txt x y
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* phase 1a held: offset-sampling loop
alterparam s_p2 = 0
alterparam s_p1 = 1
alterparam s_az = 1
reset
alter vainp dc = $v_az_inp
alter vainn dc = $v_az_inn
alter vagp dc = $v_az_gp
alter vagn dc = $v_az_gn
alter vacm dc = $v_az_cm
alter vaoc dc = $v_az_oc
op
let dc_az_outcm = (v(houtp) + v(houtn))/2
let dc_az_outdm = v(houtp) - v(houtn)
let dc_az_gatecm = (v(hgp) + v(hgn))/2
print dc_az_outcm dc_az_outdm dc_az_gatecm
alter vsensemirrordrain dc = v(xheld.xcore.xamp.loadgate)
alter vsensemirrorgate dc = v(xheld.xcore.xamp.sense)
alter vsensemirrorsource dc = v(vdd)
alter vsensemirrorbody dc = v(vdd)
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 1k 1g
let tv = -(v(hgpn) - v(hgnn))/(v(hgp) - v(hgn))
set tvplot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 1k 1g
let ix = -(i(vzp) - i(vzn))
let iy = 1 + i(vzp) - i(vzn)
let ti = iy/ix
let tt = ({$tvplot}.tv * ti - 1)/({$tvplot}.tv + ti + 2)
let x = 0*tt + 1
let y = -tt
wrdata stab_az.txt x y
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* phase 1a held: first-stage common-mode loop, opened at the sense mirror
alter @ifirstcm[acmag] = 1
ac dec 20 0.1 1g
let g = real(-i(vsensemirrordrain))
let y = v(xheld.xcore.xamp.sense)
let x = y + 1/g[0]
wrdata stab_firstcm_az.txt x y
alter @ifirstcm[acmag] = 0
.endc
.end
