.subckt replica_bias ibias vgr vg vref ib_csa ib_amp ib_buf vdd vss
* ibias input
XN0_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_10 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_11 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_12 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_13 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_14 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_15 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_16 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_17 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_18 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_19 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_20 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_21 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_22 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_23 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN0_24 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* twenty-four 1.5/16 units, gm/ID 11; the pin sits near 0.75 V at tt

* pmos reference
XN1_1 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_2 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_3 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_4 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_5 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_6 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_7 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_8 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_9 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_10 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_11 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_12 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_13 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_14 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_15 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_16 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_17 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_18 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_19 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_20 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_21 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_22 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_23 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1_24 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of XN0, 10 uA
XPD pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt for headroom at 1.62 V, gm/ID 9 at 10 uA

* block bias currents
XPC ib_csa pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPA ib_amp pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB ib_buf pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* I2 reference, ibias/24 then 4/40
XNA i2ref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* one unit of XN0, 24 um2 for 1% matching
XQD1 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD2 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD3 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD4 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD5 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD6 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD7 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD8 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD9 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD10 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD11 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD12 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD13 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD14 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD15 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD16 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD17 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD18 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD19 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD20 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD21 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD22 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD23 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD24 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD25 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD26 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD27 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD28 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD29 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD30 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD31 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD32 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD33 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD34 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD35 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD36 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD37 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD38 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD39 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD40 i2ref i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* forty I2 units, separate so that mismatch averages

* I2 into the array
XQ1 vgr i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2 vgr i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/20 units at 12 nA, gm/ID 10; l = 20 keeps I2 within 1% over its headroom

* gate low-pass, about 75 us
XF1 vgr vss f1 vgr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2 f1 vss vg vgr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* triode pair with the gates grounded, 3 MOhm a device at tt; it carries no DC current, so vg equals vgr
XCG1 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG2 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG3 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG4 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG5 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG6 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG7 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCG8 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* inverted MOS capacitor, about 12 pF. The M2 and M3 gates load vg with about 0.3 pF that couples to the
* CSA output, and each percent that vg follows it moves the pole-zero current by about 0.7%.

* vref, a follower Vgs on a PTAT drop
XPR vraw pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR vraw vraw vrd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one finger of the output follower at its current density and body bias, so out rests near the drop below
XRR vrd vss vss sky130_fd_pr__res_high_po w=0.35 l=49.5
* 50 kOhm, 0.5 V at 10 uA

* vref filter, about 35 kHz
XG1 vraw vss g1 vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2 g1 vss vref vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCR1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
