# kilnwatch

kilnwatch is an on-die temperature-sensing front end in IHP SG13G2 for a
processor's thermal-management unit. Vertical npn13G2 transistors biased by a
PTAT current deliver Vbe and ΔVbe to the processor's shared sensor ADC, with
an untrimmed error target of ±3 °C (3σ) from −40 to 125 °C. Its Vbe comes from
its own transistor Q0, whose saturation-current spread is cancelled piecewise
by base recombination current: compensation transistors held in deep
saturation are switched in as 6, 5 or 4 units for three overlapping
temperature ranges. ΔVbe comes from a separate, uncompensated pair built from
three rotating groups. Two continuous-time comparators choose the range, and a
small controller on sg13g2_stdcell calibrates their offset after reset.

This is a first cut. Every analog block is transistors and simulated from its
schematic. The core is not drawn yet, and the error model, the logic
testbench and the controller's place-and-route flow come later (see
`signoff/pending`).

## 1. Block diagram

```
             vdda                                    vddd  clk rst_n dem_step comp_off
              |                                        |     |    |      |        |
  +-----------+---------+  pbias  +--------------+     |   +-+----+------+--------+-+
  | kw_bias             |-------->| kw_mirror    |     +---| kw_ctrl (d_cosim)      |
  | kw_opamp, Qa/Qb     |<-ia,ib--| hv PMOS units|         | SAR trim, range, DEM   |
  | 8:64, R, start-up   |         +------+-------+         +--+--------+-------+----+
  +---------------------+                | 6 unit currents    | trim,cal | en    | ph
                                         v                 kw_level_up (x17)
  vbe  <- 2 pF <------------------+--------------+             |        |       |
  vbe1 <- 2 pF <--- sense --------| kw_core      |<------------+--------+-------+
  vbe2 <- 2 pF <--- sense --------| Q0 + comp.   |      range[1:0], ready, dem_phase[1:0]
                                  | G0..G2       |
                                  +------+-------+
                                    vbe1 |   vth1, vth2 (pins)
                                  +------v-------+  cmp   +---------------+
                                  | kw_range x2  |------->| kw_level_down |--> kw_ctrl
                                  | comparator,  |        +---------------+
                                  | trim DAC     |
                                  +--------------+
```

| Block | File | Function |
|---|---|---|
| kw_opamp | spice/kw_opamp.spice | two-stage Miller amplifier of the PTAT loop, lv PMOS input pair in its own n-well |
| kw_bias | spice/kw_bias.spice | self-biased PTAT generator, Qa:Qb = 8:64, rsil + rhigh resistor, start-up |
| kw_mirror | spice/kw_mirror.spice | hv PMOS bank of 0.5 µA units on pbias |
| kw_bjt_array | spice/kw_bjt_array.spice | Q0, groups G0 to G2, compensation units, dummies |
| kw_comp_switch | spice/kw_comp_switch.spice | grounds the compensation units in steps of 4, 1 and 1 |
| kw_steer | spice/kw_steer.spice | rotates unit currents and groups, sense switches |
| kw_comparator | spice/kw_comparator.spice | open-loop range comparator with calibration input switch |
| kw_trim_dac | spice/kw_trim_dac.spice | signed 5-bit current-steering offset trim, about 1 mV a code |
| kw_level_up, kw_level_down | spice/kw_level_*.spice | vddd to vdda and back |
| kw_core, kw_range, kw_top | spice/ | parents that only connect leaves |
| kw_ctrl | rtl/kw_ctrl.sv, spice/kw_ctrl.spice | controller in SystemVerilog, run in ngspice through d_cosim |

## 2. Results

RESULTS_TABLE

## 3. Running it

The project needs the `signoff` command of this machine, which holds every
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

It also needs ngspice 45 with d_cosim and Icarus Verilog 13 (both on the
machine), the IHP SG13G2 PDK under `$PDK_ROOT`, and the Python packages in
`requirements.txt`.

Two commands do all the set-up on a fresh machine. The first runs the main
job, the whole circuit from a supply ramp at the typical corner and 27 °C,
and prints its figures (ready time, largest lv terminal voltage, supply
current). The second passes the tests: it installs what is missing, runs the
project's own tests, then `signoff run signoff/kilnwatch.toml` whole.

```
python3 -m pip install -r requirements.txt && make startup
bash .ci/run
```

`make check` is the test command that `.ci/run` calls. Other targets are
`make compensation` (the compensation unit sweep), `make vth-ramp` (one slow
threshold ramp through vbe1) and `make gmid` (the gm/ID tables used for
sizing, with `characterization/lookup.py`).

CI_TIME

## 4. Documents

| Document | Content |
|---|---|
| doc/compensation.rst | sizing of Q0's compensation units from the three-corner sweep |
| doc/design_review.rst | the plan's review findings, fixes and the runs that cover them |
| doc/failures.rst | every design failure met, with its cause and fix |
