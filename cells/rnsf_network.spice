* RNSF switched-capacitor network

* Top plates (c0) face the summing node or the gate, bottom plates the driven side.
* CH of the reference design is the amplifier's Miller capacitor and is not repeated here.

.subckt rnsf_network inp inn gatep gaten firstp firstn outp outn rotor vref vrstp vrstn vcmo
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs vdd vss

* side p: capacitors
* COSA 4 pF in 1 pF units, keeps beta near its 1/(1+Cgate/COSA) ceiling
xcosap1 gatep inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcosap2 gatep inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcosap3 gatep inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcosap4 gatep inp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* CI one 37.5 fF square, sets 29 mV/fF with the common-mode step
xcip inp cip sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
* CNI equal to CI, phase-2 step stays inside the output range
xcnip inp cnip sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
* CNC equal to CNI, the cancellation needs the ratio only
xcncp ncbp ncap sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
* CCM 300 fF, takes part of the rotor's common-mode charge
xccmp inp ccmd sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* side p: autozero and reset
* minimum size, injects onto 4 pF only
xazp gatep az_e firstp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 6 ns on 3.2 pF at the slow corner
xsvp inp az vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as the vref switch, its kT/C is cancelled
xsrp inp rst vrstp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side p: CI bottom plate
* lvt transmission gates for mid-rail at the slow corner, PMOS at its shortest model length
xcivpn cip p12 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcivpp cip p12_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xciopn cip p3 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xciopp cip p3_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side p: CNI bottom plate
xcnivpn cnip p13 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnivpp cnip p13_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcniopn cnip p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcniopp cnip p2_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side p: CNC plate a, cross-coupled
xncvpn ncap n13 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncvpp ncap n13_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncopn ncap n2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncopp ncap n2_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side p: CNC plate b
* parks at vref, almost no voltage across it
xnbrp ncbp nbr vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbsp ncbp nbs inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* side n: capacitors
xcosan1 gaten inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcosan2 gaten inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcosan3 gaten inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcosan4 gaten inn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcin inn cin sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcnin inn cnin sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xcncn ncbn ncan sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
xccmn inn ccmd sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* side n: autozero and reset
xazn gaten az_e firstn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsvn inn az vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn inn rst vrstn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n: CI bottom plate
xcivnn cin p12 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcivnp cin p12_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcionn cin p3 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcionp cin p3_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n: CNI bottom plate
xcnivnn cnin p13 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnivnp cnin p13_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnionn cnin p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcnionp cnin p2_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n: CNC plate a, cross-coupled
xncvnn ncan n13 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncvnp ncan n13_b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnconn ncan n2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnconp ncan n2_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n: CNC plate b
xnbrn ncbn nbr vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbsn ncbn nbs inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output short
* 2 um lvt pair, well under 1 us on 1.6 pF at the slow corner
xshn outp p1e outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshp outp p1e_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rotor drive
* rotor carries 1.1 pF of sensor
xrv rotor p12 vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs rotor p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CCM driven plate
* 600 fF of CCM in all
xcv ccmd p12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr ccmd p3 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rnsf_network
