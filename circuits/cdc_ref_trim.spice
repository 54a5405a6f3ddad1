.subckt cdc_ref_trim drv x trim0 trim1 trim2 trim3 trim4 vdd vss
* Every capacitor is one cap_cmim cell. Top plates (PLUS) are on x, so x
* carries top plates and wire only, never a junction.
* A trim unit is two cells on its own plate node, and one more cell shunts
* that node to vss. A clear bit leaves the node floating, so an off unit loads
* x by 0.35 of a unit, and by 0.38 with the drawn plate wiring. The steps
* therefore fall from code 0 to 31, by 2.5 % in C_ring and by 4 to 6 % in the
* drawn reference ring's period. A smaller shunt would straighten them but let
* the floating plate swing its off switches on at fast_hot.
.param side=2.685u  $ 11.2 fF, 143 fixed cells put mid-code at 2.0 pF
.param lsw=0.13u

* FIXED PART, 143 CELLS ON DRV
xf0   x drv cap_cmim w={side} l={side}
xf1   x drv cap_cmim w={side} l={side}
xf2   x drv cap_cmim w={side} l={side}
xf3   x drv cap_cmim w={side} l={side}
xf4   x drv cap_cmim w={side} l={side}
xf5   x drv cap_cmim w={side} l={side}
xf6   x drv cap_cmim w={side} l={side}
xf7   x drv cap_cmim w={side} l={side}
xf8   x drv cap_cmim w={side} l={side}
xf9   x drv cap_cmim w={side} l={side}
xf10  x drv cap_cmim w={side} l={side}
xf11  x drv cap_cmim w={side} l={side}
xf12  x drv cap_cmim w={side} l={side}
xf13  x drv cap_cmim w={side} l={side}
xf14  x drv cap_cmim w={side} l={side}
xf15  x drv cap_cmim w={side} l={side}
xf16  x drv cap_cmim w={side} l={side}
xf17  x drv cap_cmim w={side} l={side}
xf18  x drv cap_cmim w={side} l={side}
xf19  x drv cap_cmim w={side} l={side}
xf20  x drv cap_cmim w={side} l={side}
xf21  x drv cap_cmim w={side} l={side}
xf22  x drv cap_cmim w={side} l={side}
xf23  x drv cap_cmim w={side} l={side}
xf24  x drv cap_cmim w={side} l={side}
xf25  x drv cap_cmim w={side} l={side}
xf26  x drv cap_cmim w={side} l={side}
xf27  x drv cap_cmim w={side} l={side}
xf28  x drv cap_cmim w={side} l={side}
xf29  x drv cap_cmim w={side} l={side}
xf30  x drv cap_cmim w={side} l={side}
xf31  x drv cap_cmim w={side} l={side}
xf32  x drv cap_cmim w={side} l={side}
xf33  x drv cap_cmim w={side} l={side}
xf34  x drv cap_cmim w={side} l={side}
xf35  x drv cap_cmim w={side} l={side}
xf36  x drv cap_cmim w={side} l={side}
xf37  x drv cap_cmim w={side} l={side}
xf38  x drv cap_cmim w={side} l={side}
xf39  x drv cap_cmim w={side} l={side}
xf40  x drv cap_cmim w={side} l={side}
xf41  x drv cap_cmim w={side} l={side}
xf42  x drv cap_cmim w={side} l={side}
xf43  x drv cap_cmim w={side} l={side}
xf44  x drv cap_cmim w={side} l={side}
xf45  x drv cap_cmim w={side} l={side}
xf46  x drv cap_cmim w={side} l={side}
xf47  x drv cap_cmim w={side} l={side}
xf48  x drv cap_cmim w={side} l={side}
xf49  x drv cap_cmim w={side} l={side}
xf50  x drv cap_cmim w={side} l={side}
xf51  x drv cap_cmim w={side} l={side}
xf52  x drv cap_cmim w={side} l={side}
xf53  x drv cap_cmim w={side} l={side}
xf54  x drv cap_cmim w={side} l={side}
xf55  x drv cap_cmim w={side} l={side}
xf56  x drv cap_cmim w={side} l={side}
xf57  x drv cap_cmim w={side} l={side}
xf58  x drv cap_cmim w={side} l={side}
xf59  x drv cap_cmim w={side} l={side}
xf60  x drv cap_cmim w={side} l={side}
xf61  x drv cap_cmim w={side} l={side}
xf62  x drv cap_cmim w={side} l={side}
xf63  x drv cap_cmim w={side} l={side}
xf64  x drv cap_cmim w={side} l={side}
xf65  x drv cap_cmim w={side} l={side}
xf66  x drv cap_cmim w={side} l={side}
xf67  x drv cap_cmim w={side} l={side}
xf68  x drv cap_cmim w={side} l={side}
xf69  x drv cap_cmim w={side} l={side}
xf70  x drv cap_cmim w={side} l={side}
xf71  x drv cap_cmim w={side} l={side}
xf72  x drv cap_cmim w={side} l={side}
xf73  x drv cap_cmim w={side} l={side}
xf74  x drv cap_cmim w={side} l={side}
xf75  x drv cap_cmim w={side} l={side}
xf76  x drv cap_cmim w={side} l={side}
xf77  x drv cap_cmim w={side} l={side}
xf78  x drv cap_cmim w={side} l={side}
xf79  x drv cap_cmim w={side} l={side}
xf80  x drv cap_cmim w={side} l={side}
xf81  x drv cap_cmim w={side} l={side}
xf82  x drv cap_cmim w={side} l={side}
xf83  x drv cap_cmim w={side} l={side}
xf84  x drv cap_cmim w={side} l={side}
xf85  x drv cap_cmim w={side} l={side}
xf86  x drv cap_cmim w={side} l={side}
xf87  x drv cap_cmim w={side} l={side}
xf88  x drv cap_cmim w={side} l={side}
xf89  x drv cap_cmim w={side} l={side}
xf90  x drv cap_cmim w={side} l={side}
xf91  x drv cap_cmim w={side} l={side}
xf92  x drv cap_cmim w={side} l={side}
xf93  x drv cap_cmim w={side} l={side}
xf94  x drv cap_cmim w={side} l={side}
xf95  x drv cap_cmim w={side} l={side}
xf96  x drv cap_cmim w={side} l={side}
xf97  x drv cap_cmim w={side} l={side}
xf98  x drv cap_cmim w={side} l={side}
xf99  x drv cap_cmim w={side} l={side}
xf100 x drv cap_cmim w={side} l={side}
xf101 x drv cap_cmim w={side} l={side}
xf102 x drv cap_cmim w={side} l={side}
xf103 x drv cap_cmim w={side} l={side}
xf104 x drv cap_cmim w={side} l={side}
xf105 x drv cap_cmim w={side} l={side}
xf106 x drv cap_cmim w={side} l={side}
xf107 x drv cap_cmim w={side} l={side}
xf108 x drv cap_cmim w={side} l={side}
xf109 x drv cap_cmim w={side} l={side}
xf110 x drv cap_cmim w={side} l={side}
xf111 x drv cap_cmim w={side} l={side}
xf112 x drv cap_cmim w={side} l={side}
xf113 x drv cap_cmim w={side} l={side}
xf114 x drv cap_cmim w={side} l={side}
xf115 x drv cap_cmim w={side} l={side}
xf116 x drv cap_cmim w={side} l={side}
xf117 x drv cap_cmim w={side} l={side}
xf118 x drv cap_cmim w={side} l={side}
xf119 x drv cap_cmim w={side} l={side}
xf120 x drv cap_cmim w={side} l={side}
xf121 x drv cap_cmim w={side} l={side}
xf122 x drv cap_cmim w={side} l={side}
xf123 x drv cap_cmim w={side} l={side}
xf124 x drv cap_cmim w={side} l={side}
xf125 x drv cap_cmim w={side} l={side}
xf126 x drv cap_cmim w={side} l={side}
xf127 x drv cap_cmim w={side} l={side}
xf128 x drv cap_cmim w={side} l={side}
xf129 x drv cap_cmim w={side} l={side}
xf130 x drv cap_cmim w={side} l={side}
xf131 x drv cap_cmim w={side} l={side}
xf132 x drv cap_cmim w={side} l={side}
xf133 x drv cap_cmim w={side} l={side}
xf134 x drv cap_cmim w={side} l={side}
xf135 x drv cap_cmim w={side} l={side}
xf136 x drv cap_cmim w={side} l={side}
xf137 x drv cap_cmim w={side} l={side}
xf138 x drv cap_cmim w={side} l={side}
xf139 x drv cap_cmim w={side} l={side}
xf140 x drv cap_cmim w={side} l={side}
xf141 x drv cap_cmim w={side} l={side}
xf142 x drv cap_cmim w={side} l={side}

* BIT 0, 1 UNIT
xu0_0a  x bottom0_0 cap_cmim w={side} l={side}
xu0_0b  x bottom0_0 cap_cmim w={side} l={side}
xs0_0   bottom0_0 vss cap_cmim w={side} l={side}

* BIT 1, 2 UNITS
xu1_0a  x bottom1_0 cap_cmim w={side} l={side}
xu1_0b  x bottom1_0 cap_cmim w={side} l={side}
xs1_0   bottom1_0 vss cap_cmim w={side} l={side}
xu1_1a  x bottom1_1 cap_cmim w={side} l={side}
xu1_1b  x bottom1_1 cap_cmim w={side} l={side}
xs1_1   bottom1_1 vss cap_cmim w={side} l={side}

* BIT 2, 4 UNITS
xu2_0a  x bottom2_0 cap_cmim w={side} l={side}
xu2_0b  x bottom2_0 cap_cmim w={side} l={side}
xs2_0   bottom2_0 vss cap_cmim w={side} l={side}
xu2_1a  x bottom2_1 cap_cmim w={side} l={side}
xu2_1b  x bottom2_1 cap_cmim w={side} l={side}
xs2_1   bottom2_1 vss cap_cmim w={side} l={side}
xu2_2a  x bottom2_2 cap_cmim w={side} l={side}
xu2_2b  x bottom2_2 cap_cmim w={side} l={side}
xs2_2   bottom2_2 vss cap_cmim w={side} l={side}
xu2_3a  x bottom2_3 cap_cmim w={side} l={side}
xu2_3b  x bottom2_3 cap_cmim w={side} l={side}
xs2_3   bottom2_3 vss cap_cmim w={side} l={side}

* BIT 3, 8 UNITS
xu3_0a  x bottom3_0 cap_cmim w={side} l={side}
xu3_0b  x bottom3_0 cap_cmim w={side} l={side}
xs3_0   bottom3_0 vss cap_cmim w={side} l={side}
xu3_1a  x bottom3_1 cap_cmim w={side} l={side}
xu3_1b  x bottom3_1 cap_cmim w={side} l={side}
xs3_1   bottom3_1 vss cap_cmim w={side} l={side}
xu3_2a  x bottom3_2 cap_cmim w={side} l={side}
xu3_2b  x bottom3_2 cap_cmim w={side} l={side}
xs3_2   bottom3_2 vss cap_cmim w={side} l={side}
xu3_3a  x bottom3_3 cap_cmim w={side} l={side}
xu3_3b  x bottom3_3 cap_cmim w={side} l={side}
xs3_3   bottom3_3 vss cap_cmim w={side} l={side}
xu3_4a  x bottom3_4 cap_cmim w={side} l={side}
xu3_4b  x bottom3_4 cap_cmim w={side} l={side}
xs3_4   bottom3_4 vss cap_cmim w={side} l={side}
xu3_5a  x bottom3_5 cap_cmim w={side} l={side}
xu3_5b  x bottom3_5 cap_cmim w={side} l={side}
xs3_5   bottom3_5 vss cap_cmim w={side} l={side}
xu3_6a  x bottom3_6 cap_cmim w={side} l={side}
xu3_6b  x bottom3_6 cap_cmim w={side} l={side}
xs3_6   bottom3_6 vss cap_cmim w={side} l={side}
xu3_7a  x bottom3_7 cap_cmim w={side} l={side}
xu3_7b  x bottom3_7 cap_cmim w={side} l={side}
xs3_7   bottom3_7 vss cap_cmim w={side} l={side}

* BIT 4, 16 UNITS
xu4_0a  x bottom4_0 cap_cmim w={side} l={side}
xu4_0b  x bottom4_0 cap_cmim w={side} l={side}
xs4_0   bottom4_0 vss cap_cmim w={side} l={side}
xu4_1a  x bottom4_1 cap_cmim w={side} l={side}
xu4_1b  x bottom4_1 cap_cmim w={side} l={side}
xs4_1   bottom4_1 vss cap_cmim w={side} l={side}
xu4_2a  x bottom4_2 cap_cmim w={side} l={side}
xu4_2b  x bottom4_2 cap_cmim w={side} l={side}
xs4_2   bottom4_2 vss cap_cmim w={side} l={side}
xu4_3a  x bottom4_3 cap_cmim w={side} l={side}
xu4_3b  x bottom4_3 cap_cmim w={side} l={side}
xs4_3   bottom4_3 vss cap_cmim w={side} l={side}
xu4_4a  x bottom4_4 cap_cmim w={side} l={side}
xu4_4b  x bottom4_4 cap_cmim w={side} l={side}
xs4_4   bottom4_4 vss cap_cmim w={side} l={side}
xu4_5a  x bottom4_5 cap_cmim w={side} l={side}
xu4_5b  x bottom4_5 cap_cmim w={side} l={side}
xs4_5   bottom4_5 vss cap_cmim w={side} l={side}
xu4_6a  x bottom4_6 cap_cmim w={side} l={side}
xu4_6b  x bottom4_6 cap_cmim w={side} l={side}
xs4_6   bottom4_6 vss cap_cmim w={side} l={side}
xu4_7a  x bottom4_7 cap_cmim w={side} l={side}
xu4_7b  x bottom4_7 cap_cmim w={side} l={side}
xs4_7   bottom4_7 vss cap_cmim w={side} l={side}
xu4_8a  x bottom4_8 cap_cmim w={side} l={side}
xu4_8b  x bottom4_8 cap_cmim w={side} l={side}
xs4_8   bottom4_8 vss cap_cmim w={side} l={side}
xu4_9a  x bottom4_9 cap_cmim w={side} l={side}
xu4_9b  x bottom4_9 cap_cmim w={side} l={side}
xs4_9   bottom4_9 vss cap_cmim w={side} l={side}
xu4_10a x bottom4_10 cap_cmim w={side} l={side}
xu4_10b x bottom4_10 cap_cmim w={side} l={side}
xs4_10  bottom4_10 vss cap_cmim w={side} l={side}
xu4_11a x bottom4_11 cap_cmim w={side} l={side}
xu4_11b x bottom4_11 cap_cmim w={side} l={side}
xs4_11  bottom4_11 vss cap_cmim w={side} l={side}
xu4_12a x bottom4_12 cap_cmim w={side} l={side}
xu4_12b x bottom4_12 cap_cmim w={side} l={side}
xs4_12  bottom4_12 vss cap_cmim w={side} l={side}
xu4_13a x bottom4_13 cap_cmim w={side} l={side}
xu4_13b x bottom4_13 cap_cmim w={side} l={side}
xs4_13  bottom4_13 vss cap_cmim w={side} l={side}
xu4_14a x bottom4_14 cap_cmim w={side} l={side}
xu4_14b x bottom4_14 cap_cmim w={side} l={side}
xs4_14  bottom4_14 vss cap_cmim w={side} l={side}
xu4_15a x bottom4_15 cap_cmim w={side} l={side}
xu4_15b x bottom4_15 cap_cmim w={side} l={side}
xs4_15  bottom4_15 vss cap_cmim w={side} l={side}

* UNIT SWITCHES
* Every unit has its own transmission gate and its own plate node, drawn under
* its two cells, so each floating plate carries the same wiring and a bit's
* parasitics follow its weight. A set bit ties its units' plates to drv, a
* clear bit leaves them floating behind their shunts, so their only DC path is
* leakage.
* Each gate has two fingers with the plate on the shared drain between them,
* so every unit puts the same junction on its plate. With one end finger for
* bit 0 its step read 0.5 % smaller than the carries.
* 0.5 um NMOS and 1 um PMOS a unit give about 3.5 kOhm near either rail at
* slow_cold, so a plate trails drv by about 0.12 ns.
xtn0_0 bottom0_0 trim0   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp0_0 bottom0_0 trim0_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

xtn1_0 bottom1_0 trim1   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp1_0 bottom1_0 trim1_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn1_1 bottom1_1 trim1   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp1_1 bottom1_1 trim1_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

xtn2_0 bottom2_0 trim2   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp2_0 bottom2_0 trim2_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn2_1 bottom2_1 trim2   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp2_1 bottom2_1 trim2_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn2_2 bottom2_2 trim2   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp2_2 bottom2_2 trim2_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn2_3 bottom2_3 trim2   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp2_3 bottom2_3 trim2_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

xtn3_0 bottom3_0 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_0 bottom3_0 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_1 bottom3_1 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_1 bottom3_1 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_2 bottom3_2 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_2 bottom3_2 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_3 bottom3_3 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_3 bottom3_3 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_4 bottom3_4 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_4 bottom3_4 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_5 bottom3_5 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_5 bottom3_5 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_6 bottom3_6 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_6 bottom3_6 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn3_7 bottom3_7 trim3   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp3_7 bottom3_7 trim3_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

xtn4_0 bottom4_0 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_0 bottom4_0 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_1 bottom4_1 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_1 bottom4_1 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_2 bottom4_2 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_2 bottom4_2 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_3 bottom4_3 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_3 bottom4_3 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_4 bottom4_4 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_4 bottom4_4 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_5 bottom4_5 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_5 bottom4_5 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_6 bottom4_6 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_6 bottom4_6 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_7 bottom4_7 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_7 bottom4_7 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_8 bottom4_8 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_8 bottom4_8 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_9 bottom4_9 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_9 bottom4_9 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_10 bottom4_10 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_10 bottom4_10 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_11 bottom4_11 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_11 bottom4_11 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_12 bottom4_12 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_12 bottom4_12 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_13 bottom4_13 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_13 bottom4_13 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_14 bottom4_14 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_14 bottom4_14 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u
xtn4_15 bottom4_15 trim4   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp4_15 bottom4_15 trim4_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

* BIT INVERTERS
* Static, so minimum devices serve every bit.
xin0 trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l={lsw} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l={lsw} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin1 trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l={lsw} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l={lsw} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin2 trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l={lsw} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l={lsw} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin3 trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l={lsw} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l={lsw} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xin4 trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l={lsw} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l={lsw} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends cdc_ref_trim
