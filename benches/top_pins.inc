* ==============================================================================
* top_pins.inc  --  supplies, pins and loads of the whole front end
* ==============================================================================
* The deck sets vddd, ramp and release and drives vth1 and vth2.

* supplies through their source resistance
Vdda  vdda_s 0 pwl(0 0 {ramp} {vdd})
Rdda  vdda_s vdda 10
Vddd  vddd_s 0 pwl(0 0 {ramp} {vddd})
Rddd  vddd_s vddd 10

* clock, reset and static pins through 1 kOhm with 5 ns edges
Vclk  clk_s 0 pulse(0 {vddd} 0 5n 5n 495n 1u)
Rclk  clk_s clk 1k
Vrst  rst_s 0 pwl(0 0 {release} 0 {release+5n} {vddd})
Rrst  rst_s rst_n 1k
Vstep step_s 0 0
Rstep step_s dem_step 1k
Voff  off_s 0 0
Roff  off_s comp_off 1k

Xdut vdda vddd 0 clk rst_n dem_step comp_off vth1 vth2 vbe vbe1 vbe2
+ range1 range0 dem_phase1 dem_phase0 ready kw_top

* sensor ADC sampling capacitance on each output
Cadc_vbe  vbe  0 2p
Cadc_vbe1 vbe1 0 2p
Cadc_vbe2 vbe2 0 2p

* pin loads
Crange1 range1     0 50f
Crange0 range0     0 50f
Cdem1   dem_phase1 0 50f
Cdem0   dem_phase0 0 50f
Cready  ready      0 50f
