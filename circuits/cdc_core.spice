* Sensor and reference rings of the capacitance-to-digital converter
.include cdc_ring.spice
.include cdc_ref_trim.spice

.subckt cdc_core vdd vss en trim0 trim1 trim2 trim3 trim4 sns_drv sns_x clk_sns clk_ref

* SUPPLY DECOUPLING
* 1.2 pF holds vdd through each ring edge, which the 10 Ohm supply path cannot.
* A MIM, because a thin-oxide gate of this size leaked 0.5 uA at ff, 1.3 V and 70 C,
* nearly all of the standby current. Top plate on vdd, so the bottom plate's own
* capacitance to the substrate sits between vss and vss.
xdecv vdd vss cap_cmim w=57u l=14u

* SENSOR RING
* the sensor sits off chip between sns_drv and sns_x
xsns vdd vss en sns_drv sns_x clk_sns cdc_ring

* REFERENCE RING
xref vdd vss en ref_drv ref_x clk_ref cdc_ring
xtrim ref_drv ref_x trim0 trim1 trim2 trim3 trim4 vdd vss cdc_ref_trim

.ends cdc_core
