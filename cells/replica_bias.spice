.subckt replica_bias ibias csa vd sense vgr vg vped vref ib_csa ib_amp ib_buf por porb vdd vss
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

* I2 reference, a PTAT part and a falling part, less a PTAT-over-resistor part below
XNA i2ref ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* one unit of XN0, 24 um2 for 1% matching
XNF i2ref vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* a seventeenth of the falling current, about 12% of I2 at 27 C

XQD1a i2ref i2ref xqd1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD1b xqd1_1 i2ref xqd1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD1c xqd1_2 i2ref xqd1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD1d xqd1_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD2a i2ref i2ref xqd2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD2b xqd2_1 i2ref xqd2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD2c xqd2_2 i2ref xqd2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD2d xqd2_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD3a i2ref i2ref xqd3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD3b xqd3_1 i2ref xqd3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD3c xqd3_2 i2ref xqd3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD3d xqd3_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD4a i2ref i2ref xqd4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD4b xqd4_1 i2ref xqd4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD4c xqd4_2 i2ref xqd4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD4d xqd4_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD5a i2ref i2ref xqd5_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD5b xqd5_1 i2ref xqd5_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD5c xqd5_2 i2ref xqd5_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD5d xqd5_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD6a i2ref i2ref xqd6_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD6b xqd6_1 i2ref xqd6_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD6c xqd6_2 i2ref xqd6_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD6d xqd6_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD7a i2ref i2ref xqd7_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD7b xqd7_1 i2ref xqd7_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD7c xqd7_2 i2ref xqd7_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD7d xqd7_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD8a i2ref i2ref xqd8_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD8b xqd8_1 i2ref xqd8_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD8c xqd8_2 i2ref xqd8_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD8d xqd8_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD9a i2ref i2ref xqd9_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD9b xqd9_1 i2ref xqd9_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD9c xqd9_2 i2ref xqd9_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD9d xqd9_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD10a i2ref i2ref xqd10_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD10b xqd10_1 i2ref xqd10_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD10c xqd10_2 i2ref xqd10_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD10d xqd10_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD11a i2ref i2ref xqd11_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD11b xqd11_1 i2ref xqd11_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD11c xqd11_2 i2ref xqd11_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD11d xqd11_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD12a i2ref i2ref xqd12_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD12b xqd12_1 i2ref xqd12_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD12c xqd12_2 i2ref xqd12_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD12d xqd12_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD13a i2ref i2ref xqd13_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD13b xqd13_1 i2ref xqd13_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD13c xqd13_2 i2ref xqd13_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD13d xqd13_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD14a i2ref i2ref xqd14_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD14b xqd14_1 i2ref xqd14_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD14c xqd14_2 i2ref xqd14_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD14d xqd14_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD15a i2ref i2ref xqd15_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD15b xqd15_1 i2ref xqd15_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD15c xqd15_2 i2ref xqd15_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD15d xqd15_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD16a i2ref i2ref xqd16_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD16b xqd16_1 i2ref xqd16_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD16c xqd16_2 i2ref xqd16_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD16d xqd16_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD17a i2ref i2ref xqd17_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD17b xqd17_1 i2ref xqd17_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD17c xqd17_2 i2ref xqd17_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD17d xqd17_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD18a i2ref i2ref xqd18_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD18b xqd18_1 i2ref xqd18_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD18c xqd18_2 i2ref xqd18_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD18d xqd18_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD19a i2ref i2ref xqd19_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD19b xqd19_1 i2ref xqd19_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD19c xqd19_2 i2ref xqd19_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD19d xqd19_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD20a i2ref i2ref xqd20_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD20b xqd20_1 i2ref xqd20_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD20c xqd20_2 i2ref xqd20_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD20d xqd20_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD21a i2ref i2ref xqd21_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD21b xqd21_1 i2ref xqd21_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD21c xqd21_2 i2ref xqd21_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD21d xqd21_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD22a i2ref i2ref xqd22_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD22b xqd22_1 i2ref xqd22_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD22c xqd22_2 i2ref xqd22_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD22d xqd22_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD23a i2ref i2ref xqd23_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD23b xqd23_1 i2ref xqd23_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD23c xqd23_2 i2ref xqd23_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD23d xqd23_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD24a i2ref i2ref xqd24_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD24b xqd24_1 i2ref xqd24_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD24c xqd24_2 i2ref xqd24_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD24d xqd24_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD25a i2ref i2ref xqd25_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD25b xqd25_1 i2ref xqd25_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD25c xqd25_2 i2ref xqd25_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD25d xqd25_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD26a i2ref i2ref xqd26_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD26b xqd26_1 i2ref xqd26_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD26c xqd26_2 i2ref xqd26_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD26d xqd26_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD27a i2ref i2ref xqd27_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD27b xqd27_1 i2ref xqd27_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD27c xqd27_2 i2ref xqd27_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD27d xqd27_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD28a i2ref i2ref xqd28_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD28b xqd28_1 i2ref xqd28_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD28c xqd28_2 i2ref xqd28_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD28d xqd28_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD29a i2ref i2ref xqd29_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD29b xqd29_1 i2ref xqd29_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD29c xqd29_2 i2ref xqd29_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD29d xqd29_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD30a i2ref i2ref xqd30_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD30b xqd30_1 i2ref xqd30_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD30c xqd30_2 i2ref xqd30_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD30d xqd30_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD31a i2ref i2ref xqd31_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD31b xqd31_1 i2ref xqd31_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD31c xqd31_2 i2ref xqd31_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD31d xqd31_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD32a i2ref i2ref xqd32_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD32b xqd32_1 i2ref xqd32_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD32c xqd32_2 i2ref xqd32_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD32d xqd32_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD33a i2ref i2ref xqd33_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD33b xqd33_1 i2ref xqd33_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD33c xqd33_2 i2ref xqd33_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD33d xqd33_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD34a i2ref i2ref xqd34_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD34b xqd34_1 i2ref xqd34_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD34c xqd34_2 i2ref xqd34_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD34d xqd34_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD35a i2ref i2ref xqd35_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD35b xqd35_1 i2ref xqd35_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD35c xqd35_2 i2ref xqd35_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD35d xqd35_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD36a i2ref i2ref xqd36_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD36b xqd36_1 i2ref xqd36_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD36c xqd36_2 i2ref xqd36_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD36d xqd36_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD37a i2ref i2ref xqd37_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD37b xqd37_1 i2ref xqd37_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD37c xqd37_2 i2ref xqd37_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD37d xqd37_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD38a i2ref i2ref xqd38_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD38b xqd38_1 i2ref xqd38_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD38c xqd38_2 i2ref xqd38_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQD38d xqd38_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* thirty-eight stacks of four 0.42/20 units, 34 um2 a stack near gm/ID 5 for 0.6% on I2

* falling current, VGS/R
XV1 fb fa vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XV2 fc fb fa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt follower, so that fb, two gate drops up, leaves XV4 130 mV or more of saturation at 1.62 V and -40 C
XRV fa vss vss sky130_fd_pr__res_high_po w=0.35 l=163
* 3.8 uA at 27 C, -0.15 %/K; VGS and the resistor move together over the process, so it is flat at ss_cold and
* ff_hot; its length centres tau, about 1.5% for a tenth of the falling current
XV3_1 fc fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV3_2 fc fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV3_3 fc fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV3_4 fc fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV3_5 fc fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV4_1 fb fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV4_2 fb fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV4_3 fb fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV4_4 fb fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XV4_5 fb fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
* five 3.2/2 units a side near 90 mV of overdrive: XV3's small vsg leaves XV2 its drain room, and XV5 is one
* unit of the same geometry, so that it copies exactly a fifth in every corner's model bin
XVS fc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* start-up, about 0.1 uA, which leaves no state with the loop off
XV5 vfd fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=7.38 ps=7.38
XFD1 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD2 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD3 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD4 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD5 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD6 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD7 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD8 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD9 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD10 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD11 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD12 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD13 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD14 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD15 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XFD16 vfd vfd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* one unit, a fifth of XV3, about 0.8 uA, into sixteen units of XNF

* PTAT over the resistor, taken out of the I2 reference so that I2 rises with the resistor corner and
* works against the MIM corner, which the kit ties to it
XH1 ha ha vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH21 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH22 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH23 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH24 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH25 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH26 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH27 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XH28 hc ha hs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* eight times XH1, weak inversion, so the resistor carries n UT ln 8 / R, 1.5 uA at 27 C
XRH hs vss vss sky130_fd_pr__res_high_po w=0.35 l=58
XH31 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH32 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH33 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH34 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH35 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH36 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH37 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH38 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH39 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH310 hc hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH41 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH42 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH43 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH44 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH45 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH46 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH47 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH48 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH49 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH410 ha hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS hc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* start-up, about 0.1 uA
XH5 i2ref hc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 75 nA into the I2 reference, a fifth of I2

* I2 into the array drain
XQ1a vd i2ref xq1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1b xq1_1 i2ref xq1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1c xq1_2 i2ref xq1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1d xq1_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2a vd i2ref xq2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2b xq2_1 i2ref xq2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2c xq2_2 i2ref xq2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ2d xq2_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* two stacks at 10 nA; the stack keeps I2 flat over its 0.2 to 1.2 V of headroom

* pedestal and sense tail reference
XQPa vped i2ref xqp_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQPb xqp_1 i2ref xqp_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQPc xqp_2 i2ref xqp_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQPd xqp_3 i2ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNP1 vped vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP2 vped vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP3 vped vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP4 vped vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP5 vped vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one I2 stack into five units of the pedestal sink, which copies one fifth, 2 nA at 27 C

* drain step reference, csa plus 140 mV, PTAT
XPS ref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 1 uA, a tenth of XPD
XRS ref csa vss sky130_fd_pr__res_high_po w=0.35 l=113
* 140 kOhm

* drain sense; the channel joins its output to vgr, and the loop probe breaks it there
XNT1 tail vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT2 tail vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT3 tail vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT4 tail vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNT5 tail vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail, five pedestal units for 10 nA, one I2 stack, so that no sink from vgr exceeds half of I2
XSA sa vd tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB sense ref tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* regular threshold, so that the pair's common source sits low enough for vgr 110 mV below vd at ff_hot
XLA sa sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB sense sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up
XK1 kick csa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 kick ibias k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4 k2 por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5 kick por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 vgr kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKC1 vgr vgr kc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKC2 kc por csa vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the CSA can rest at the rail with M2 saturated and the array off; inside the power-on window XK1 lets go
* of kick once csa is within a threshold of vdd, and XK3 then lifts vgr until M2 pulls the input up. Outside
* the window XK4 opens the pull-down and XK5 holds kick at vdd, so no charge on the input can fire it.
* Inside the window XKC1 and XKC2 hold vgr within an lvt Vgs of csa, so that once the CSA leaves the rail vgr
* comes down with it rather than through the 10 nA sense tail; outside it XKC2 is off and sinks nothing.

* compensation, vgr follows vd above the loop's 15 kHz
XCC vgr vd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF; the sense gm of about 0.15 uS puts the crossover near 15 kHz and the right-half-plane zero
* gm_array/Cc near 190 kHz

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

* gate buffer inside the power-on window
XBS buffer_tail por buffer_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBT buffer_source ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 0.2 uA from ibias, so vg slews at about 15 V/ms on its 12 pF
XBA buffer_mirror vgr buffer_tail vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBB vg vg buffer_tail vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 um2 a side for about 1 mV of offset; the gain of 200 keeps the systematic part within 3 mV
XBLA buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLB vg buffer_mirror buffer_supply vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, so that the mirror leaves XBA its drain room at 1.62 V and -40 C
XBE buffer_supply porb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBO buffer_mirror por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Outside the window XBO turns the mirror off and XBE opens the output branch. XBE has a regular threshold
* because XBLB alone leaks about 0.2 nA at ff_hot, which would hold vg a millivolt off vgr through the filter.
* Inside it vgr carries only the gate of XBA, and the 12 pF stays off the loop, whose crossover is set by the
* 10 nA sense tail as outside the window.

* vref, a follower Vgs on a PTAT drop
XNV1 vrn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNV2 vrn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNV3 vrn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNV4 vrn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNV5 vrn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNV6 vrn ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* six units of XN0 for 2.5 uA
XNVC vrg ibias vrn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* native, so that it sits near ibias and the units keep their drain voltage while vrg follows vdd
XPV vrp vrg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XPVC vrg vrk vrp vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
XPR1 vrs vrg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XPR2 vrs vrg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XPR3 vrs vrg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
XPR4 vrs vrg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
* four copies of XPV for 10 uA, in weak inversion, since vraw leaves the stack 0.3 V at ss, 1.62 V and 85 C
XPRC1 vraw vrc vrs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
XPRC2 vraw vrc vrs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
XPRC3 vraw vrc vrs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
XPRC4 vraw vrc vrs vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9
XRB vdd vrb vss sky130_fd_pr__res_high_po w=0.35 l=185
XPVB vrc vrc vrb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNVB vrc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNVF vrb vfd vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode gate: XRB drops about 70 mV of the falling current and XPVB, about twelve times denser than XPRC,
* adds a PTAT step, so XPR keeps 60 mV over its vdsat from -40 to 85 C and XPRC still fits at ss, 1.62 V, 85 C
XE1 vrm vrs vrt vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2 vrk vrp vrt vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE3 vrm vrm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE4 vrk vrm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE5 vrt ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* error amplifier: it drives XPVC until XPV's drain equals XPR's, so the copy stays exact however far XPR's
* vsd moves with the supply; the long pair keeps its offset to a few millivolts
XNR vraw vraw vrd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one finger of the output follower at its current density and body bias, so out rests near the drop below
XRR vrd vss vss sky130_fd_pr__res_high_po w=0.35 l=48.3
* 49 kOhm, 0.49 V at 10 uA; at 50 kOhm the full current at ss, 1.62 V and 85 C lifts the op-amp output
* far enough to leave its XM6 under 50 mV of saturation

* vref filter, about 35 kHz
XG1 vraw vss g1 vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2 g1 vss vref vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGB vraw porb vref vraw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharges the vref filter inside the power-on window
XCR1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
