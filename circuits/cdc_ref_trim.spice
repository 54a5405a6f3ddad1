.subckt cdc_ref_trim drv x trim0 trim1 trim2 trim3 trim4 vdd vss
* Every capacitor is one cap_cmim cell. Top plates (PLUS) are on x, so x
* carries top plates and wire only, never a junction.
* A trim unit is two cells on its bit's plate node, and one more cell shunts
* that node to vss. A clear bit leaves the node floating, so an off unit loads
* x by 0.38 of a unit with the junctions and strap, and the ring's step falls
* by 3 % from code 0 to 31. A smaller shunt would let the floating plate swing
* its off NMOS on at fast_hot.
.param side=2.685u  $ 11.2 fF, 141 fixed cells put mid-code at 2.0 pF
.param lsw=0.13u

* FIXED PART, 141 CELLS ON DRV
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

* BIT 0, 1 UNIT
xu0_0a  x bottom0 cap_cmim w={side} l={side}
xu0_0b  x bottom0 cap_cmim w={side} l={side}
xs0_0   bottom0 vss cap_cmim w={side} l={side}

* BIT 1, 2 UNITS
xu1_0a  x bottom1 cap_cmim w={side} l={side}
xu1_0b  x bottom1 cap_cmim w={side} l={side}
xs1_0   bottom1 vss cap_cmim w={side} l={side}
xu1_1a  x bottom1 cap_cmim w={side} l={side}
xu1_1b  x bottom1 cap_cmim w={side} l={side}
xs1_1   bottom1 vss cap_cmim w={side} l={side}

* BIT 2, 4 UNITS
xu2_0a  x bottom2 cap_cmim w={side} l={side}
xu2_0b  x bottom2 cap_cmim w={side} l={side}
xs2_0   bottom2 vss cap_cmim w={side} l={side}
xu2_1a  x bottom2 cap_cmim w={side} l={side}
xu2_1b  x bottom2 cap_cmim w={side} l={side}
xs2_1   bottom2 vss cap_cmim w={side} l={side}
xu2_2a  x bottom2 cap_cmim w={side} l={side}
xu2_2b  x bottom2 cap_cmim w={side} l={side}
xs2_2   bottom2 vss cap_cmim w={side} l={side}
xu2_3a  x bottom2 cap_cmim w={side} l={side}
xu2_3b  x bottom2 cap_cmim w={side} l={side}
xs2_3   bottom2 vss cap_cmim w={side} l={side}

* BIT 3, 8 UNITS
xu3_0a  x bottom3 cap_cmim w={side} l={side}
xu3_0b  x bottom3 cap_cmim w={side} l={side}
xs3_0   bottom3 vss cap_cmim w={side} l={side}
xu3_1a  x bottom3 cap_cmim w={side} l={side}
xu3_1b  x bottom3 cap_cmim w={side} l={side}
xs3_1   bottom3 vss cap_cmim w={side} l={side}
xu3_2a  x bottom3 cap_cmim w={side} l={side}
xu3_2b  x bottom3 cap_cmim w={side} l={side}
xs3_2   bottom3 vss cap_cmim w={side} l={side}
xu3_3a  x bottom3 cap_cmim w={side} l={side}
xu3_3b  x bottom3 cap_cmim w={side} l={side}
xs3_3   bottom3 vss cap_cmim w={side} l={side}
xu3_4a  x bottom3 cap_cmim w={side} l={side}
xu3_4b  x bottom3 cap_cmim w={side} l={side}
xs3_4   bottom3 vss cap_cmim w={side} l={side}
xu3_5a  x bottom3 cap_cmim w={side} l={side}
xu3_5b  x bottom3 cap_cmim w={side} l={side}
xs3_5   bottom3 vss cap_cmim w={side} l={side}
xu3_6a  x bottom3 cap_cmim w={side} l={side}
xu3_6b  x bottom3 cap_cmim w={side} l={side}
xs3_6   bottom3 vss cap_cmim w={side} l={side}
xu3_7a  x bottom3 cap_cmim w={side} l={side}
xu3_7b  x bottom3 cap_cmim w={side} l={side}
xs3_7   bottom3 vss cap_cmim w={side} l={side}

* BIT 4, 16 UNITS
xu4_0a  x bottom4 cap_cmim w={side} l={side}
xu4_0b  x bottom4 cap_cmim w={side} l={side}
xs4_0   bottom4 vss cap_cmim w={side} l={side}
xu4_1a  x bottom4 cap_cmim w={side} l={side}
xu4_1b  x bottom4 cap_cmim w={side} l={side}
xs4_1   bottom4 vss cap_cmim w={side} l={side}
xu4_2a  x bottom4 cap_cmim w={side} l={side}
xu4_2b  x bottom4 cap_cmim w={side} l={side}
xs4_2   bottom4 vss cap_cmim w={side} l={side}
xu4_3a  x bottom4 cap_cmim w={side} l={side}
xu4_3b  x bottom4 cap_cmim w={side} l={side}
xs4_3   bottom4 vss cap_cmim w={side} l={side}
xu4_4a  x bottom4 cap_cmim w={side} l={side}
xu4_4b  x bottom4 cap_cmim w={side} l={side}
xs4_4   bottom4 vss cap_cmim w={side} l={side}
xu4_5a  x bottom4 cap_cmim w={side} l={side}
xu4_5b  x bottom4 cap_cmim w={side} l={side}
xs4_5   bottom4 vss cap_cmim w={side} l={side}
xu4_6a  x bottom4 cap_cmim w={side} l={side}
xu4_6b  x bottom4 cap_cmim w={side} l={side}
xs4_6   bottom4 vss cap_cmim w={side} l={side}
xu4_7a  x bottom4 cap_cmim w={side} l={side}
xu4_7b  x bottom4 cap_cmim w={side} l={side}
xs4_7   bottom4 vss cap_cmim w={side} l={side}
xu4_8a  x bottom4 cap_cmim w={side} l={side}
xu4_8b  x bottom4 cap_cmim w={side} l={side}
xs4_8   bottom4 vss cap_cmim w={side} l={side}
xu4_9a  x bottom4 cap_cmim w={side} l={side}
xu4_9b  x bottom4 cap_cmim w={side} l={side}
xs4_9   bottom4 vss cap_cmim w={side} l={side}
xu4_10a x bottom4 cap_cmim w={side} l={side}
xu4_10b x bottom4 cap_cmim w={side} l={side}
xs4_10  bottom4 vss cap_cmim w={side} l={side}
xu4_11a x bottom4 cap_cmim w={side} l={side}
xu4_11b x bottom4 cap_cmim w={side} l={side}
xs4_11  bottom4 vss cap_cmim w={side} l={side}
xu4_12a x bottom4 cap_cmim w={side} l={side}
xu4_12b x bottom4 cap_cmim w={side} l={side}
xs4_12  bottom4 vss cap_cmim w={side} l={side}
xu4_13a x bottom4 cap_cmim w={side} l={side}
xu4_13b x bottom4 cap_cmim w={side} l={side}
xs4_13  bottom4 vss cap_cmim w={side} l={side}
xu4_14a x bottom4 cap_cmim w={side} l={side}
xu4_14b x bottom4 cap_cmim w={side} l={side}
xs4_14  bottom4 vss cap_cmim w={side} l={side}
xu4_15a x bottom4 cap_cmim w={side} l={side}
xu4_15b x bottom4 cap_cmim w={side} l={side}
xs4_15  bottom4 vss cap_cmim w={side} l={side}

* BIT SWITCHES
* A set bit ties its bottom plates to drv through the transmission gate. A
* clear bit leaves them floating behind the shunt, so their only DC path is
* leakage.
* Each unit has two fingers with the plate on the shared drain between them,
* so every bit puts the same junction on its plates per unit. With one end
* finger for bit 0 its step read 0.5 % smaller than the carries.
* 0.5 um NMOS and 1 um PMOS a unit give about 3.5 kOhm near either rail at
* slow_cold, so a plate trails drv by about 0.12 ns.
xtn0 bottom0 trim0   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=2 ad=0.095p pd=1.26u as=0.17p ps=2.36u
xtp0 bottom0 trim0_b drv vdd sg13_lv_pmos w=1u l={lsw} ng=2 ad=0.19p pd=1.76u as=0.34p ps=3.36u

xtn1 bottom1 trim1   drv vss sg13_lv_nmos w=1u l={lsw} ng=4 ad=0.19p pd=2.52u as=0.265p ps=3.62u
xtp1 bottom1 trim1_b drv vdd sg13_lv_pmos w=2u l={lsw} ng=4 ad=0.38p pd=3.52u as=0.53p ps=5.12u

xtn2 bottom2 trim2   drv vss sg13_lv_nmos w=2u l={lsw} ng=8 ad=0.38p pd=5.04u as=0.455p ps=6.14u
xtp2 bottom2 trim2_b drv vdd sg13_lv_pmos w=4u l={lsw} ng=8 ad=0.76p pd=7.04u as=0.91p ps=8.64u

xtn3 bottom3 trim3   drv vss sg13_lv_nmos w=4u l={lsw} ng=16 ad=0.76p pd=10.08u as=0.835p ps=11.18u
xtp3 bottom3 trim3_b drv vdd sg13_lv_pmos w=8u l={lsw} ng=16 ad=1.52p pd=14.08u as=1.67p ps=15.68u

xtn4 bottom4 trim4   drv vss sg13_lv_nmos w=8u l={lsw} ng=32 ad=1.52p pd=20.16u as=1.595p ps=21.26u
xtp4 bottom4 trim4_b drv vdd sg13_lv_pmos w=16u l={lsw} ng=32 ad=3.04p pd=28.16u as=3.19p ps=29.76u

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

* ESTIMATED WIRE AND PLATE LOADS
cx       x       vss 40f   $ x on TopMetal1 over the array and out to R1, R2 and U1
cdrv     drv     vss 30f   $ drv spine to the fixed plates and the five gates
cfixed   drv     vss 70f   $ 141 fixed bottom plates at 0.5 fF, plate to substrate
cbottom0 bottom0 vss 1.5f  $ two bottom plates and the strap to the switch
cbottom1 bottom1 vss 3f
cbottom2 bottom2 vss 6f
cbottom3 bottom3 vss 12f
cbottom4 bottom4 vss 24f
.ends cdc_ref_trim
