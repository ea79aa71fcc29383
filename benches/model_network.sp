springmass model: capacitances of the RNSF network in the held phase-2 and phase-3 states
.include cells/rnsf_network.spice

vdd vdd 0 {vdd}
vss vss 0 0

* network with its phase lines held, and sources on every node the model needs
* Each copy drives one group of nodes at 10 kHz and reads the currents in the others, so the
* capacitances come out as the extracted network presents them, wiring and switches included.
.subckt heldnetwork inp inn gatep gaten outp outn vref vcmo vdd vss
+ params: p12=0 p2=0 p3=0 p13=0 n2=0 n13=0 nbr=0 nbs=0
vp12 p12 vss {p12*vdd}
vp12b p12_b vss {(1-p12)*vdd}
vp2 p2 vss {p2*vdd}
vp2b p2_b vss {(1-p2)*vdd}
vp3 p3 vss {p3*vdd}
vp3b p3_b vss {(1-p3)*vdd}
vp13 p13 vss {p13*vdd}
vp13b p13_b vss {(1-p13)*vdd}
vn2 n2 vss {n2*vdd}
vn2b n2_b vss {(1-n2)*vdd}
vn13 n13 vss {n13*vdd}
vn13b n13_b vss {(1-n13)*vdd}
vnbr nbr vss {nbr*vdd}
vnbs nbs vss {nbs*vdd}
vaze az_e vss 0
vaz az vss 0
vrst rst vss 0
vp1e p1e vss 0
vp1eb p1e_b vss {vdd}
vrstp vrstp vss 0.6
vrstn vrstn vss 0.6
vfirstp firstp vss 0.7
vfirstn firstn vss 0.7
xdut inp inn gatep gaten firstp firstn outp outn rotor vref vrstp vrstn vcmo
+ az_e az rst p1e p1e_b p12 p12_b p2 p2_b p13 p13_b p3 p3_b n2 n2_b n13 n13_b nbr nbs vdd vss
+ rnsf_network
.ends heldnetwork

* one copy per state and driven group: a2 a3 a0 for phase 2, phase 3 and phase 3 with RNSF off
.subckt drivencopy inp inn gatep gaten outp outn vdd vss
+ params: island=0 outputs=0 common=0 reference=0 gates=0
+ p12=0 p2=0 p3=0 p13=0 n2=0 n13=0 nbr=0 nbs=0
vinp inp vss dc 0.6 ac {island}
vinn inn vss dc 0.6 ac {island}
vgatep gatep vss dc 0.7 ac {gates}
vgaten gaten vss dc 0.7 ac {gates}
voutp outp vss dc {vdd/2} ac {outputs/2}
voutn outn vss dc {vdd/2} ac {-outputs/2}
vvref vref vss dc 0.6 ac {reference}
vvcmo vcmo vss dc {vdd/2} ac {common}
xnet inp inn gatep gaten outp outn vref vcmo vdd vss heldnetwork
+ p12={p12} p2={p2} p3={p3} p13={p13} n2={n2} n13={n13} nbr={nbr} nbs={nbs}
.ends drivencopy

* phase 2, RNSF on: CNI on its own output, CNC plate a on the opposite output, plate b on vref
xa2island i1p i1n g1p g1n o1p o1n vdd vss drivencopy island=1 p12=1 p2=1 p13=0 p3=0 n2=1 n13=0 nbr=1 nbs=0
xa2outputs i2p i2n g2p g2n o2p o2n vdd vss drivencopy outputs=1 p12=1 p2=1 p13=0 p3=0 n2=1 n13=0 nbr=1 nbs=0

* phase 3, RNSF on: CI on its own output, CNC plate b on the summing node
xa3island i3p i3n g3p g3n o3p o3n vdd vss drivencopy island=1 p3=1 p13=1 n13=1 nbs=1
xa3outputs i4p i4n g4p g4n o4p o4n vdd vss drivencopy outputs=1 p3=1 p13=1 n13=1 nbs=1
xa3common i5p i5n g5p g5n o5p o5n vdd vss drivencopy common=1 p3=1 p13=1 n13=1 nbs=1
xa3reference i6p i6n g6p g6n o6p o6n vdd vss drivencopy reference=1 p3=1 p13=1 n13=1 nbs=1
xa3gates i7p i7n g7p g7n o7p o7n vdd vss drivencopy gates=1 p3=1 p13=1 n13=1 nbs=1

* phase 3, RNSF off: plate b stays on vref
xa0island i8p i8n g8p g8n o8p o8n vdd vss drivencopy island=1 p3=1 p13=1 n13=1 nbr=1
xa0common i9p i9n g9p g9n o9p o9n vdd vss drivencopy common=1 p3=1 p13=1 n13=1 nbr=1

.control
set num_threads=1
ac lin 1 10k 10k
let omega = 2*pi*10e3
* a source's current leaves its plus node, so a driven node's own current reads negative, and
* the outputs are driven by +-1/2, so side n's feedback reads with the other sign, both doubled
let a2_island_p = -1*imag(i(v.xa2island.vinp))/omega
echo "result a2_island_p $&a2_island_p"
let a2_island_n = -1*imag(i(v.xa2island.vinn))/omega
echo "result a2_island_n $&a2_island_n"
let a2_outputs_p = 2*imag(i(v.xa2outputs.vinp))/omega
echo "result a2_outputs_p $&a2_outputs_p"
let a2_outputs_n = -2*imag(i(v.xa2outputs.vinn))/omega
echo "result a2_outputs_n $&a2_outputs_n"
let a3_island_p = -1*imag(i(v.xa3island.vinp))/omega
echo "result a3_island_p $&a3_island_p"
let a3_island_n = -1*imag(i(v.xa3island.vinn))/omega
echo "result a3_island_n $&a3_island_n"
let a3_outputs_p = 2*imag(i(v.xa3outputs.vinp))/omega
echo "result a3_outputs_p $&a3_outputs_p"
let a3_outputs_n = -2*imag(i(v.xa3outputs.vinn))/omega
echo "result a3_outputs_n $&a3_outputs_n"
let a3_common_p = 1*imag(i(v.xa3common.vinp))/omega
echo "result a3_common_p $&a3_common_p"
let a3_common_n = 1*imag(i(v.xa3common.vinn))/omega
echo "result a3_common_n $&a3_common_n"
let a3_reference_p = 1*imag(i(v.xa3reference.vinp))/omega
echo "result a3_reference_p $&a3_reference_p"
let a3_reference_n = 1*imag(i(v.xa3reference.vinn))/omega
echo "result a3_reference_n $&a3_reference_n"
let a3_cosa_p = 1*imag(i(v.xa3gates.vinp))/omega
echo "result a3_cosa_p $&a3_cosa_p"
let a3_cosa_n = 1*imag(i(v.xa3gates.vinn))/omega
echo "result a3_cosa_n $&a3_cosa_n"
let a3_gate_p = -1*imag(i(v.xa3gates.vgatep))/omega
echo "result a3_gate_p $&a3_gate_p"
let a3_gate_n = -1*imag(i(v.xa3gates.vgaten))/omega
echo "result a3_gate_n $&a3_gate_n"
let a0_island_p = -1*imag(i(v.xa0island.vinp))/omega
echo "result a0_island_p $&a0_island_p"
let a0_island_n = -1*imag(i(v.xa0island.vinn))/omega
echo "result a0_island_n $&a0_island_n"
let a0_common_p = 1*imag(i(v.xa0common.vinp))/omega
echo "result a0_common_p $&a0_common_p"
let a0_common_n = 1*imag(i(v.xa0common.vinn))/omega
echo "result a0_common_n $&a0_common_n"
.endc
.end
