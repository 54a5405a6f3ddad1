.subckt cdc_ref_trim drv x trim0 trim1 trim2 trim3 trim4 vdd vss
* Every unit is one cap_cmim cell, top plate (PLUS) on x and bottom plate on
* the switched side. x swings from -vdd/2 to 1.5 vdd, so it carries top plates
* and wire only and never a junction.
.param side=4.585u  $ 32.3 fF, 0.61 C_u is 0.983% of the 2.0 pF mid-code
.param lsw=0.13u

* FIXED PART, 40 UNITS ON DRV
* Drawn from the unit cell so that the cap corner and the edge term track the
* trim units, and placed in the same common-centroid array.
xf0  x drv cap_cmim w={side} l={side}
xf1  x drv cap_cmim w={side} l={side}
xf2  x drv cap_cmim w={side} l={side}
xf3  x drv cap_cmim w={side} l={side}
xf4  x drv cap_cmim w={side} l={side}
xf5  x drv cap_cmim w={side} l={side}
xf6  x drv cap_cmim w={side} l={side}
xf7  x drv cap_cmim w={side} l={side}
xf8  x drv cap_cmim w={side} l={side}
xf9  x drv cap_cmim w={side} l={side}
xf10 x drv cap_cmim w={side} l={side}
xf11 x drv cap_cmim w={side} l={side}
xf12 x drv cap_cmim w={side} l={side}
xf13 x drv cap_cmim w={side} l={side}
xf14 x drv cap_cmim w={side} l={side}
xf15 x drv cap_cmim w={side} l={side}
xf16 x drv cap_cmim w={side} l={side}
xf17 x drv cap_cmim w={side} l={side}
xf18 x drv cap_cmim w={side} l={side}
xf19 x drv cap_cmim w={side} l={side}
xf20 x drv cap_cmim w={side} l={side}
xf21 x drv cap_cmim w={side} l={side}
xf22 x drv cap_cmim w={side} l={side}
xf23 x drv cap_cmim w={side} l={side}
xf24 x drv cap_cmim w={side} l={side}
xf25 x drv cap_cmim w={side} l={side}
xf26 x drv cap_cmim w={side} l={side}
xf27 x drv cap_cmim w={side} l={side}
xf28 x drv cap_cmim w={side} l={side}
xf29 x drv cap_cmim w={side} l={side}
xf30 x drv cap_cmim w={side} l={side}
xf31 x drv cap_cmim w={side} l={side}
xf32 x drv cap_cmim w={side} l={side}
xf33 x drv cap_cmim w={side} l={side}
xf34 x drv cap_cmim w={side} l={side}
xf35 x drv cap_cmim w={side} l={side}
xf36 x drv cap_cmim w={side} l={side}
xf37 x drv cap_cmim w={side} l={side}
xf38 x drv cap_cmim w={side} l={side}
xf39 x drv cap_cmim w={side} l={side}

* BIT 0, 1 UNIT
xu0_0 x bottom0 cap_cmim w={side} l={side}

* BIT 1, 2 UNITS
xu1_0 x bottom1 cap_cmim w={side} l={side}
xu1_1 x bottom1 cap_cmim w={side} l={side}

* BIT 2, 4 UNITS
xu2_0 x bottom2 cap_cmim w={side} l={side}
xu2_1 x bottom2 cap_cmim w={side} l={side}
xu2_2 x bottom2 cap_cmim w={side} l={side}
xu2_3 x bottom2 cap_cmim w={side} l={side}

* BIT 3, 8 UNITS
xu3_0 x bottom3 cap_cmim w={side} l={side}
xu3_1 x bottom3 cap_cmim w={side} l={side}
xu3_2 x bottom3 cap_cmim w={side} l={side}
xu3_3 x bottom3 cap_cmim w={side} l={side}
xu3_4 x bottom3 cap_cmim w={side} l={side}
xu3_5 x bottom3 cap_cmim w={side} l={side}
xu3_6 x bottom3 cap_cmim w={side} l={side}
xu3_7 x bottom3 cap_cmim w={side} l={side}

* BIT 4, 16 UNITS
xu4_0  x bottom4 cap_cmim w={side} l={side}
xu4_1  x bottom4 cap_cmim w={side} l={side}
xu4_2  x bottom4 cap_cmim w={side} l={side}
xu4_3  x bottom4 cap_cmim w={side} l={side}
xu4_4  x bottom4 cap_cmim w={side} l={side}
xu4_5  x bottom4 cap_cmim w={side} l={side}
xu4_6  x bottom4 cap_cmim w={side} l={side}
xu4_7  x bottom4 cap_cmim w={side} l={side}
xu4_8  x bottom4 cap_cmim w={side} l={side}
xu4_9  x bottom4 cap_cmim w={side} l={side}
xu4_10 x bottom4 cap_cmim w={side} l={side}
xu4_11 x bottom4 cap_cmim w={side} l={side}
xu4_12 x bottom4 cap_cmim w={side} l={side}
xu4_13 x bottom4 cap_cmim w={side} l={side}
xu4_14 x bottom4 cap_cmim w={side} l={side}
xu4_15 x bottom4 cap_cmim w={side} l={side}

* BIT SWITCHES
* Each bit has one finger a unit, so switch parasitics follow the bit weight.
* A set bit ties its bottom plates to drv through the transmission gate, and a
* clear bit holds them at vss, so an off plate never floats with x.
* Unit finger: 0.5 um NMOS and 1 um PMOS give about 3.5 kOhm near either rail
* at slow_cold, so a plate trails drv by about 0.1 ns in a 230 ns half period.
* The 0.5 um pull-down (3.2 kOhm) holds an off plate within 0.16 V of vss while
* x moves by vdd in 1 ns.
xtn0 bottom0 trim0   drv vss sg13_lv_nmos w=0.5u l={lsw} ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp0 bottom0 trim0_b drv vdd sg13_lv_pmos w=1u   l={lsw} ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd0 bottom0 trim0_b vss vss sg13_lv_nmos w=0.5u l={lsw} ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

xtn1 bottom1 trim1   drv vss sg13_lv_nmos w=1u   l={lsw} ng=2  as=0.34p ad=0.19p ps=3.36u pd=1.76u
xtp1 bottom1 trim1_b drv vdd sg13_lv_pmos w=2u   l={lsw} ng=2  as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpd1 bottom1 trim1_b vss vss sg13_lv_nmos w=1u   l={lsw} ng=2  as=0.34p ad=0.19p ps=3.36u pd=1.76u

xtn2 bottom2 trim2   drv vss sg13_lv_nmos w=2u   l={lsw} ng=4  as=0.53p ad=0.38p ps=5.12u pd=3.52u
xtp2 bottom2 trim2_b drv vdd sg13_lv_pmos w=4u   l={lsw} ng=4  as=1.06p ad=0.76p ps=8.12u pd=5.52u
xpd2 bottom2 trim2_b vss vss sg13_lv_nmos w=2u   l={lsw} ng=4  as=0.53p ad=0.38p ps=5.12u pd=3.52u

xtn3 bottom3 trim3   drv vss sg13_lv_nmos w=4u   l={lsw} ng=8  as=0.91p ad=0.76p ps=8.64u pd=7.04u
xtp3 bottom3 trim3_b drv vdd sg13_lv_pmos w=8u   l={lsw} ng=8  as=1.82p ad=1.52p ps=13.64u pd=11.04u
xpd3 bottom3 trim3_b vss vss sg13_lv_nmos w=4u   l={lsw} ng=8  as=0.91p ad=0.76p ps=8.64u pd=7.04u

xtn4 bottom4 trim4   drv vss sg13_lv_nmos w=8u   l={lsw} ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xtp4 bottom4 trim4_b drv vdd sg13_lv_pmos w=16u  l={lsw} ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xpd4 bottom4 trim4_b vss vss sg13_lv_nmos w=8u   l={lsw} ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u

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
cx      x       vss 40f   $ x on TopMetal1 over the array and out to R1, R2 and U1
cdrv    drv     vss 30f   $ drv spine to the fixed plates and the five gates
cfixed  drv     vss 120f  $ 40 fixed bottom plates at 3 fF, plate to substrate and strap
cbottom0 bottom0 vss 3f   $ 3 fF a unit, plate to substrate and strap to its switch
cbottom1 bottom1 vss 6f
cbottom2 bottom2 vss 12f
cbottom3 bottom3 vss 24f
cbottom4 bottom4 vss 48f
.ends cdc_ref_trim
