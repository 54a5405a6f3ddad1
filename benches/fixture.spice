* SENSOR BENCH MODEL
* 10 Ohm leads, the case electrode on the driven lead, a small pad on the timing lead
.subckt sensor_model drv x vss cs=4p
rld  drv d 10
cld  d vss 0.5p
csen d s {cs}
rlx  s x 10
clx  s vss 60f
.ends sensor_model

* CLOCK LOAD
* The clock pin of sg13g2_dfrbp_1 is the gate of one inverter sized as sg13g2_inv_1,
* which drives the flip-flop's inner clock. Two inv_1 stand in for it because the whole
* flip-flop stalled the time step (see the design notes).
.subckt clock_load clk vdd vss
xpin  clock_b clk vdd vss sg13g2_inv_1
xnext clock clock_b vdd vss sg13g2_inv_1
.ends clock_load
