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

Every analog block is transistors. The BJT array and the mirror bank are
drawn in common centroid by a script from the kit's device cells, pass DRC
and LVS, and are simulated from their extracted netlists in every bench that
holds them. The other blocks are simulated from their schematics. A Python
error model (`model/`) takes its parameters from block simulations at each
corner and sample and gives the temperature error of the read-out. The
controller has a self-checking testbench and an Icarus reset test, and is
placed and routed by the kit's stock OpenROAD flow (`flow/`).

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
| layout | layout/cells.py, layout/draw.py | kit device cells, then the drawn kw_bjt_array and kw_mirror |

## 2. Results

The table below is `spec/table.md` of `signoff run signoff/kilnwatch.toml`
as run by `.ci/run` on a clean clone of commit 75d68a4, copied unchanged.
The verdict of that run was `SIGNOFF OPEN`. kw_bjt_array and kw_mirror are
simulated from their extracted layouts in every bench that holds them, so
dvbe_sigma is a figure of the extracted array, and the other blocks from
their schematics (signoff writes "on the schematic" for every row because at
least one block of each bench is a schematic). The two model rows come from
the error model, whose parameters are block simulations of the same corner
and sample. The rows after the flow rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dVbe at 27 C, typical corner (nf*kT/q*ln3 = 28.93 mV, +-1 %) | at least 28.64, at most 29.22 | 29.08 | mV | typical temp=27 | 29.08 | 29.08 | met on the schematic |
| dVbe / T at -40 C, every corner (nf(T)*k/q*ln3 = 95.41 uV/K, +-1 %) | at least 94.45, at most 96.36 | 95.81 | uV/K | slow_cold temp=-40 | 95.793 | 95.81 | met on the schematic |
| dVbe / T at 125 C, every corner (nf(T)*k/q*ln3 = 97.79 uV/K, +-1 %) | at least 96.81, at most 98.77 | 98.517 | uV/K | slow_cold temp=125 | 98.501 | 98.517 | met on the schematic |
| Vbe spread at 27 C, compensated / uncompensated, totals over the HBT corner sets and 20 mismatch draws (mean +- 3 sigma), worst corner (schematic) | at least 0, at most 0.667 | 0.61361 |  | slow_cold temp=27 sample 2 | 0.53711 | 0.61361 | met on the schematic |
| Vbe spread ratio of the totals, stretch goal | at least 0, at most 0.5 | 0.61361 |  | slow_cold temp=27 sample 2 | 0.53711 | 0.61361 | missed on the schematic (stretch) |
| dVbe standard deviation at 27 C under mismatch (extracted core) | at most 0.06 | 0.056888 | mV | typical temp=27, sigma of 20 samples | 0.056888 | 0.056888 | met on the schematic |
| comparator offset after calibration, every corner, worst mismatch sample | at most 2.5 | 1.3118 | mV | slow_cold sample 10 | 0.0118 | 1.3118 | met on the schematic |
| comparator offset before calibration, reported | no limit | 1.4537 | mV | typical sample 1 | 0.1112 | 5.6138 | measured on the schematic (stretch) |
| calibration done and correct range code after the supply ramp, 1 MHz clock | at most 300 | 143.01 | us | slow_cold temp=-40 | 143.01 | 143.01 | met on the schematic |
| largest voltage across any terminal pair of any lv device on the analog supply, whole circuit from supply ramp | at most 1.3 | 1.1047 | V | slow_cold temp=-40 | 0.84825 | 1.1047 | met on the schematic |
| analog supply current after start-up, typical, 1.8 V, 27 C | at most 16 | 9.8757 | uA | typical temp=27 | 9.8757 | 9.8757 | met on the schematic |
| bias loop phase margin, every corner at its own supply, both temperature ends | at least 50 | 68.093 | deg | slow_cold temp=125 | 68.093 | 73.871 | met on the schematic |
| bias loop phase margin at 1.62 V, every process corner, both temperature ends | at least 50 | 68.093 | deg | slow_cold temp=125 vdd=1.62 | 68.093 | 73.871 | met on the schematic |
| PTAT current within 1 % of final after the supply ramp | at most 100 | 12.526 | us | typical temp=125 | 11.518 | 12.526 | met on the schematic |
| model Vbe against the transistors at -40, 27 and 125 C | at most 0.5 | 0.2383 | mV | fast_hot | 0.0364 | 0.2383 | met on the schematic |
| temperature error -40 to 125 C, typical-corner coefficients, 3 sigma of mismatch (model) | at least -3, at most 3 | -4.4365 | C | slow_cold, 3sigma of 20 samples | -4.4365 | 3.8844 | missed on the schematic |
| temperature error, stretch goal (model) | at least -1.5, at most 1.5 | -4.4365 | C | slow_cold, 3sigma of 20 samples | -4.4365 | 3.8844 | missed on the schematic (stretch) |
| self-checking bench around the comparator model, failed checks | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 | 797.83 | ns | typical | 797.83 | 797.83 | met |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.11329 | ns | typical | 0.11329 | 0.11329 | met |
| routing, antenna and placement violations after detailed routing | at most 0 | 0 |  | typical | 0 | 0 | met |
| time with ready high and a wrong range code, a discharged 2 pF switched onto vbe1 after ready | at most 0 | 0 | us | typical temp=-40 | 0 | 0 | met on the schematic |
| range changes while vth1 ramps slowly through vbe1 after ready | at least 1, at most 1 | 1 |  | typical temp=27 | 1 | 1 | met on the schematic |
| offset left by the controller's code, comparator 1 with +6 mV injected | at most 2.5 | 0.1082 | mV | typical temp=27 | 0.1082 | 0.1082 | met on the schematic |
| offset left by the controller's code, comparator 2 with -9 mV injected | at most 2.5 | 0.9515 | mV | typical temp=27 | 0.9515 | 0.9515 | met on the schematic |
| comparator offset left at the trip temperature, trimmed at -40 C and tripped at 90 C or trimmed at 125 C and tripped at 30 C, worse direction | at most 2.5 | 1.1618 | mV | typical sample 10 | 0.2923 | 1.1618 | met on the schematic |
| bias loop from a plain .op started dead, dVbe across R / (nf*VT*ln8), every corner at its own supply | at least 0.96, at most 1.04 | 1.0226 |  | fast_hot temp=125 | 1.003 | 1.0226 | met on the schematic |
| bias loop from a plain .op started dead, dVbe across R / (nf*VT*ln8), every process corner at 1.62 V | at least 0.96, at most 1.04 | 1.0225 |  | fast_hot temp=125 vdd=1.62 | 1.0029 | 1.0225 | met on the schematic |
| bias current back within 1 % of its value before a 20 us dip of vdda to 0 V, time from the supply's return | at most 100 | 4.2181 | us | slow_cold temp=-40 | 3.4746 | 4.2181 | met on the schematic |

The drawn blocks' own configurations passed whole in the same run
(`SIGNOFF PASS kw_bjt_array`, DRC, LVS, the layout fault caught;
`SIGNOFF PASS kw_mirror`). All three planted faults of the front end were
caught: compensation wired to Q1 (function_typical), the PTAT resistor built
of rsil alone (model_vbe_match, 14.2 mV) and a SAR that clears the wrong bit
(logic_bench).

Every transistor, logic and flow row is met at every corner it names.
temperature_error is missed at both crossed corners, -4.44 C at slow_cold and
+3.88 C at fast_hot, and stands in `signoff/pending` with that figure; the
three changes tried are in failure note 7.4. dvbe_sigma is met with 5 %
margin; it rose from 0.032 mV when the static start-up went into kw_bias, for
a cause not yet found (failure note 1.6). The stretch rows
vbe_spread_stretch and temperature_error_stretch are missed. Runs at corners
outside the locked set (the crossings of the specification's ranges, and a
slow supply sweep of kw_bias) are recorded in doc/crossings.rst.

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
project's own tests, then `signoff run` whole on each configuration in
`signoff/` (`kw_bjt_array.toml` and `kw_mirror.toml` for the drawn blocks,
`kilnwatch.toml` for the front end).

```
python3 -m pip install -r requirements.txt && make startup
bash .ci/run
```

`make check` is the test command that `.ci/run` calls. Other targets are
listed below.

| Target | What it makes |
|---|---|
| `make layout` | the drawn blocks' GDS in `build/gds` |
| `make logic` | the controller's testbench and reset test |
| `make flow`, `make flow-plot` | kw_ctrl routed in `build/flow`, and its picture |
| `make coefficients` | the read-out coefficients in `model/coefficients.json`, from 20 typical samples |
| `make model-plots` | the temperature error and comparator offset curves of the datasheet |
| `make error-attempts` | the temperature error of the design changes in failure note 7.4 |
| `make noise` | noise estimates from `.noise` at the three corners |
| `make plots` | the Vbe and ΔVbe curves and the layout views |
| `make compensation`, `make trim-lsb` | the compensation unit sweep, the trim step against temperature |
| `make vth-ramp` | one slow threshold ramp through vbe1 |
| `make gmid` | the gm/ID tables used for sizing, with `characterization/lookup.py` |

`.ci/run` took 2937 s (49 minutes) of wall time on the 8-core machine
for commit 75d68a4, almost all of it in `signoff run` of the front end. That
is over the 45 minutes that CI aims at. The start-up testbench's 16 runs take
7 to 15 CPU minutes each and start after the 60 comparator runs, because
signoff starts runs in the order of the rows; the slow threshold ramp and
the calibration check are project rows, so they start last and run alone
for their final minutes. The run before it, of commit 2a00d7c, took 3396 s
and failed because one start-up run passed the bench's time-out of 20
minutes (failure note 8.1).

## 4. Documents

| Document | Content |
|---|---|
| doc/datasheet.rst | pins, operation, characteristics and curves |
| doc/compensation.rst | sizing of Q0's compensation units from the three-corner sweep |
| doc/design_review.rst | the plan's review findings, fixes and the runs that cover them |
| doc/failures.rst | every design failure met, with its cause and fix |
| doc/layout.rst | the drawn BJT array and mirror bank |
| doc/crossings.rst | runs at corners outside the locked set |
