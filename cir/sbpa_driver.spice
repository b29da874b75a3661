* sbpa_driver: class-A differential cascode driver of the output stage.
* Per side: nfet_01v8 common source (gate inp/inn, source vss) under an nfet_g5v0d10v5 common gate
* (gate vcasd), drain op/on. The drain loads (sbpa_ind from vdd to op and to on) are in the top level.
*
* Bias: vcm (from sbpa_bias, through the input balun's centre tap) is the gate voltage of a 1:16
* replica diode of the CS device, so the quiescent current tracks the mirrored reference.
* vcasd is the gate voltage of a replica of the CG device carrying the rated peak current with its
* source at vss: the CG device is then a current limiter. When the CS device is driven hard it
* pulls its drain x to near 0 V and the stack current cannot exceed that peak, so the driver's
* fundamental output current saturates near 0.64*Ipeak and caps the output stage's gate amplitude
* (tank resistance times the interstage divider) independent of VDD. The same low vcasd (~2.05 V)
* keeps the CS drain x below vcasd - Vth(CG) (peak 0.8-1.15 V over the corners) at any drive.
*
* Junction areas: fingers of width wf; drain strips nf/2 and source strips nf/2+1, each 0.29 um long
* (estimate for the kit's contacted diffusion); perimeters exclude the gate edge.
* Port vdd is not used inside (the loads are outside); it is kept for the top level's wiring.
*
.subckt sbpa_driver inp inn op on vcasd vdd vss
* input termination, 50 ohm differential (four 200 ohm in parallel): sets the real part of the
* driver input, so a 1:1 balun matches 50 ohm; the gate amplitude it gives (about a quarter of the
* source's open-circuit amplitude a side) puts the rated +3 dBm drive about 5.5 dB past the driver's
* own 1 dB point (-2.5 dBm at tt). No DC current (both gates sit at vcm).
XRt1 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt2 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt3 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRt4 inp inn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
* CS: W 160 um (32 fingers of 5 um), L 0.15: ~4 mA at vcm ~0.86 V (~26 uA/um, moderate inversion for
* gm/Id), wide enough to pull x to ~0.1 V at the 10 mA current limit; ~0.35 pF of gate a side
XM1p xp inp vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=9.28 ps=19.86
XM1n xn inn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=9.28 ps=19.86
* CG: W 120 um (30 fingers of 4 um), L 0.5 (kit minimum for 5 V devices). vcasd (~2.05 V) is the
* gate voltage of a 1:30 replica (one 4 um finger at 360 uA, source held at 0.3 V) so the stack
* passes ~10.8 mA once the CS pulls x down to 0.3 V, and not much more below; at the 4.3 mA
* quiescent point x ~0.65 V keeps the CS saturated over most of the swing
XM2p op vcasd xp vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=8.7 ps=17.28
XM2n on vcasd xn vss sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=8.7 ps=17.28
* differential drain resistor ~440 ohm (kit poly, w 2.85 l 2.6): with the Q = 15 load inductors and
* the output stage's gate-bias resistors the tank is ~200 ohm a side, so the current-limited
* fundamental puts 0.83-0.98 V on the output stage's gate at +3 dBm over the corners (stand-in:
* Cc 1 pF, M1 300 um); it also makes the tank broadband (loaded Q ~1), so the cap does not hang on
* the load inductor's tuning. Raising it raises gain and cap together.
XRd op on vss sky130_fd_pr__res_high_po w=2.85 l=2.6
.ends sbpa_driver
