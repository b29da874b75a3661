.subckt sbpa_bias iref vcm vcasd iref_core en_hv en_hv_b drv_hv drv_hv_b vdd vss
* input diode, 10 uA
xmn0 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* keeper, 0.3-0.9 uA in power-down
xmpk1 pk1 en_hv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpk2 pk2 en_hv pk1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpk3 iref en_hv pk2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* core reference branch
* 2 units, 20 uA
xmn1 na iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* switch, under 20 mV at 20 uA
xmsa pga en_hv na vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pfet diode, l 1 for output resistance
xmpa pga pga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 9.6:1, 200 uA, clm adds 4 %
xmpc pc pga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=1 nf=20 ad=13.92 as=15.31 pd=101.8 ps=111.98
* switch
xmpsc iref_core en_hv_b pc vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* driver branch, one more mirror from the pin
* 4 units, 40 uA
xmpx ngd pga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* nfet diode, off with pga
xmnd ngd ngd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 2.5:1, 100 uA keeps pgb stiff
xmn2 pgb ngd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* pfet diode, l 1 so ik holds over vdd
xmpb pgb pgb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* vcm branch
* 26 units, 260 uA
xmpm pm pgb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=260 l=1 nf=26 ad=37.7 as=40.6 pd=267.5 ps=288.1
* switch, under 30 mV at 260 uA
xmpsm vcm drv_hv_b pm vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* steering, driver off
* A pfet twin of MPSm keeps pm at its run voltage while the driver is off. An nfet to VSS left pm
* at 0.3 V, and its step at wake kicked pgb and slowed vcm and vcasd.
xmxm pm drv_hv vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 1:16 replica of the driver's cs
xmr1 vcm vcm sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* rs, 0.35 V of tail headroom
xrs sr1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.58
* pull-down, driver off
xmdm vcm drv_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcasd branch
* ik, 34 units, 340 uA
* Ik sets the driver's tail and so its saturated swing: the output stage's gate switches take a share of the
* driver's power, and 30 units left P1dB 0.7 dB over its floor at ss_hot. More units raise M1's stress cold at 3.6 V.
xmpk pk pgb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=340 l=1 nf=34 ad=49.3 as=52.2 pd=349.9 ps=370.5
* switch, under 60 mV at 340 uA
xmpsk vcasd drv_hv_b pk vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* steering, driver off
* MXk steers Ik into a dummy of the driver's vcasd stack, because no lone pfet tracks pk over the
* corners (MPSk works in triode).
xmxk pk drv_hv vkd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* dummy vcasd stack
xmr2d vkd vkd ntd vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrmd ntd nqd vss sky130_fd_pr__res_high_po w=1 l=3.4
xmtrd nqd ntd vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* pull-down, driver off
xmdk vcasd drv_hv_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sbpa_bias
