* RC-loaded three-inverter ring with power-down header and clock buffer
.subckt cdc_ring vdd vss en drv x clk

* ENABLE AND HEADER
* the header is a PMOS, so its gate takes the inverse of en
xen_n  en_b en  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_p  en_b en  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 4 um keeps the drop under 10 mV at the ring's 20 uA peak at slow_cold
xhead  vring en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.82p ad=0.76p ps=6.44u pd=4.76u
* own decoupling, so one ring's edges do not pull the other through the supply
* about 0.6 pF of gate; a MIM here stalled the simulator's time step
xdec   vss vring vss vss sg13_lv_nmos w=10u l=8u ng=2 as=1.7p ad=1.7p ps=12u pd=12u

* U1
* two equal ratioed stages, then an inverter that squares the edge for U2
* Each ratioed stage switches an NMOS at l=0.2u, 80 mV below the minimum-length
* threshold, against an always-on PMOS load, so it is in moderate inversion at its
* switching point even at ss, 0.9 V and 0 C. Equal stages share one switching
* point, so the pair acts as one gain stage as g1 crosses it.
xu1an  n1a g1 vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1ap  n1a vss vring vring sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1bn  n1b n1a vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu1bp  n1b vss vring vring sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1cn  n1 n1b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xu1cp  n1 n1b vring vring sg13_lv_pmos w=4u l=0.13u ng=2 as=0.82p ad=0.76p ps=6.44u pd=4.76u

* U2, drives the timing capacitor
* about 400 Ohm at slow_cold, 0.05 % of R1, so its edge into the sensor lead stays short
xu2n   drv n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.82p ad=0.76p ps=6.44u pd=4.76u
xu2p   drv n1 vring vring sg13_lv_pmos w=10u l=0.13u ng=4 as=2.19p ad=1.90p ps=14.6u pd=11.9u

* U3, closes the loop through R1
* same on-resistance as U2, it returns the same current
xu3n   n3 drv vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.82p ad=0.76p ps=6.44u pd=4.76u
xu3p   n3 drv vring vring sg13_lv_pmos w=10u l=0.13u ng=4 as=2.19p ad=1.90p ps=14.6u pd=11.9u

* R1, 20 units of 40 kOhm from n3 to x
* 800 kOhm makes every fixed delay a smaller offset capacitance, c0 = t/(R1 ln 3)
* The n-well under the resistor row is tied to n3, so the units' own capacitance
* follows the driven end instead of loading x. Tied to vss it added 21 fF of offset at 400 kOhm.
xr1u1  n3  r1a n3  rppd w=0.5u l=78.5u
xr1u2  r1a r1b n3  rppd w=0.5u l=78.5u
xr1u3  r1b r1c n3  rppd w=0.5u l=78.5u
xr1u4  r1c r1d n3  rppd w=0.5u l=78.5u
xr1u5  r1d r1e n3  rppd w=0.5u l=78.5u
xr1u6  r1e r1f n3  rppd w=0.5u l=78.5u
xr1u7  r1f r1g n3  rppd w=0.5u l=78.5u
xr1u8  r1g r1h n3  rppd w=0.5u l=78.5u
xr1u9  r1h r1i n3  rppd w=0.5u l=78.5u
xr1u10 r1i r1j n3  rppd w=0.5u l=78.5u
xr1u11 r1j r1k n3  rppd w=0.5u l=78.5u
xr1u12 r1k r1l n3  rppd w=0.5u l=78.5u
xr1u13 r1l r1m n3  rppd w=0.5u l=78.5u
xr1u14 r1m r1n n3  rppd w=0.5u l=78.5u
xr1u15 r1n r1o n3  rppd w=0.5u l=78.5u
xr1u16 r1o r1p n3  rppd w=0.5u l=78.5u
xr1u17 r1p r1q n3  rppd w=0.5u l=78.5u
xr1u18 r1q r1r n3  rppd w=0.5u l=78.5u
xr1u19 r1r r1s n3  rppd w=0.5u l=78.5u
xr1u20 r1s x   n3  rppd w=0.5u l=78.5u

* R2, 8 kOhm from x to the U1 gate
* R1/100 puts the equation 0.4 % from ln 3
xr2    x g1 vss rppd w=0.5u l=15.5u

* CLOCK BUFFER
xb1n   b1 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1p   b1 n3 vring vring sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NOR with en_b holds clk low while the ring is off, so the counter never sees a floating clock
xb2na  clk b1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2nb  clk en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2pa  b2m en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.82p ad=0.76p ps=6.44u pd=4.76u
xb2pb  clk b1 b2m vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.82p ps=4.76u pd=6.44u

.ends cdc_ring
