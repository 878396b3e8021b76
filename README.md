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

Every analog block is transistors. Six blocks are drawn by a script from the
kit's device cells, their matched devices in common centroid: the BJT array,
the mirror bank, the bias generator's leaf (Qa, Qb, R and the start-up), its
op-amp, the range comparator and its trim DAC. Each passes DRC and LVS in its
own configuration and is simulated from its extracted netlist in every bench
that holds it. The compensation switches, the steering switches and the
level shifters are simulated from their schematics. A Python
error model (`model/`) takes its parameters from block simulations at each
corner and sample and gives the temperature error of the read-out. The
controller has a self-checking testbench and an Icarus reset test, and is
placed and routed by the kit's stock OpenROAD flow (`flow/`).

## 1. Block diagram

```
             vdda                                    vddd  clk rst_n dem_step comp_off
              |                                        |     |    |      |        |
  +-----------+---------+  pbias  +--------------+     |   +-+----+------+--------+-+
  | kw_ptat             |-------->| kw_mirror    |     +---| kw_ctrl (d_cosim)      |
  | kw_opamp, kw_bias   |<-ia,ib--| hv PMOS units|         | SAR trim, range, DEM   |
  | Qa/Qb, R, start-up  |         +------+-------+         +--+--------+-------+----+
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
| kw_bias | spice/kw_bias.spice | PTAT generator leaf, Qa:Qb = 16:128 with Qa at three times Qb's current, rppd, rsil and rhigh resistor, start-up |
| kw_mirror | spice/kw_mirror.spice | hv PMOS bank of 0.5 µA units on pbias |
| kw_bjt_array | spice/kw_bjt_array.spice | Q0, groups G0 to G2, compensation units, dummies |
| kw_comp_switch | spice/kw_comp_switch.spice | grounds the compensation units in steps of 4, 1 and 1 |
| kw_steer | spice/kw_steer.spice | rotates unit currents and groups, sense switches |
| kw_comparator | spice/kw_comparator.spice | open-loop range comparator with calibration input switch |
| kw_trim_dac | spice/kw_trim_dac.spice | signed 5-bit current-steering offset trim, about 1 mV a code |
| kw_level_up, kw_level_down | spice/kw_level_*.spice | vddd to vdda and back |
| kw_ptat, kw_core, kw_range, kw_top | spice/ | parents that only connect leaves (kw_ptat joins kw_opamp and kw_bias into the self-biased loop) |
| kw_ctrl | rtl/kw_ctrl.sv, spice/kw_ctrl.spice | controller in SystemVerilog, run in ngspice through d_cosim |
| layout | layout/cells.py, layout/draw.py, layout/geometry.py, layout/opamp.py, layout/trim_dac.py, layout/comparator.py, layout/bias.py | kit device cells, then the drawn kw_bjt_array, kw_mirror, kw_opamp, kw_trim_dac, kw_comparator and kw_bias |

## 2. Results

The table below is `spec/table.md` of `signoff run signoff/kilnwatch.toml`
as run by `.ci/run` on a clean clone of commit ea3a351, copied unchanged.
The verdict of that run was `SIGNOFF OPEN`: every item that failed stands in
`signoff/pending`.

Six blocks are simulated from their extracted layouts in every bench that
holds them, and four small switch and level-shifter blocks from their
schematics. signoff writes "on the schematic" for every row whose bench
holds at least one schematic block. The table below gives, for each bench,
which blocks are extracted.

| Benches | Extracted (drawn) | Schematic |
|---|---|---|
| function, core_match | kw_opamp, kw_bias, kw_mirror, kw_bjt_array | kw_comp_switch, kw_steer |
| vbe_spread | kw_opamp, kw_bias, kw_mirror, kw_bjt_array | kw_comp_switch |
| dem_settle | kw_opamp, kw_bias, kw_mirror, kw_bjt_array | kw_comp_switch, kw_steer, kw_level_up |
| model | kw_opamp, kw_bias, kw_mirror, kw_bjt_array | kw_comp_switch, kw_steer |
| opamp, bias_dc, bias_startup, bias_restart, bias_sigma | kw_opamp, kw_bias, kw_mirror | none |
| comparator, comparator_hot_trip | kw_comparator, kw_trim_dac, kw_opamp, kw_bias, kw_mirror | kw_level_up, kw_level_down |
| startup, vth_ramp, calibration | all six | kw_comp_switch, kw_steer, kw_level_up, kw_level_down |

So dvbe_sigma, core_match and dem_settle are figures of the extracted
array, the bias rows and the phase margin are figures of the extracted loop,
and the comparator rows are figures of the extracted comparator and DAC.
The model rows come from the error model, whose parameters are block
simulations of the same corner and sample. The rows after the flow rows are
the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dVbe at 27 C, typical corner (nf*kT/q*ln3 = 28.93 mV, +-1 %) | at least 28.64, at most 29.22 | 29.08 | mV | typical temp=27 | 29.08 | 29.08 | met on the schematic |
| dVbe / T at -40 C, every corner (nf(T)*k/q*ln3 = 95.41 uV/K, +-1 %) | at least 94.45, at most 96.36 | 95.81 | uV/K | slow_cold temp=-40 | 95.793 | 95.81 | met on the schematic |
| dVbe / T at 125 C, every corner (nf(T)*k/q*ln3 = 97.79 uV/K, +-1 %) | at least 96.81, at most 98.77 | 98.517 | uV/K | slow_cold temp=125 | 98.501 | 98.517 | met on the schematic |
| Vbe spread at 27 C, compensated / uncompensated, totals over the HBT corner sets and 20 mismatch draws (mean +- 3 sigma), worst corner (schematic) | at least 0, at most 0.667 | 0.47419 |  | slow_cold temp=27 sample 1 | 0.439 | 0.47419 | met on the schematic |
| Vbe spread ratio of the totals, stretch goal | at least 0, at most 0.5 | 0.47419 |  | slow_cold temp=27 sample 1 | 0.439 | 0.47419 | met on the schematic (stretch) |
| dVbe standard deviation at 27 C under mismatch (extracted core) | at most 0.06 | 0.062096 | mV | typical temp=27, sigma of 20 samples | 0.062096 | 0.062096 | missed on the schematic |
| comparator offset after calibration, every corner, worst mismatch sample | at most 2.5 | 1.2356 | mV | slow_cold sample 9 | 0.0103 | 1.2356 | met on the schematic |
| comparator offset before calibration, reported | no limit | 0.486 | mV | typical sample 1 | 0.0378 | 4.2288 | measured on the schematic (stretch) |
| calibration done and correct range code after the supply ramp, 1 MHz clock | at most 300 | 143.01 | us | slow_cold temp=-40 | 143.01 | 143.01 | met on the schematic |
| largest voltage across any terminal pair of any lv device on the analog supply, whole circuit from supply ramp | at most 1.3 | 1.2596 | V | typical temp=-40 | 0.8443 | 1.2596 | met on the schematic |
| largest collector-emitter voltage of any HBT, whole circuit from supply ramp | at most 1 | 0.74329 | V | slow_cold temp=-40 | 0.48276 | 0.74329 | met on the schematic |
| analog supply current after start-up, typical, 1.8 V, 27 C | at most 16 | 9.8519 | uA | typical temp=27 | 9.8519 | 9.8519 | met on the schematic |
| bias loop phase margin, every corner at its own supply, both temperature ends | at least 50 | 57.007 | deg | typical temp=125 | 57.007 | 65.479 | met |
| bias loop phase margin at 1.62 V, every process corner, both temperature ends | at least 50 | 57.013 | deg | typical temp=125 vdd=1.62 | 57.013 | 65.479 | met |
| PTAT current within 1 % of final after the supply ramp | at most 100 | 13.458 | us | fast_hot temp=125 | 12.747 | 13.458 | met |
| model Vbe against the transistors at -40, 27 and 125 C | at most 0.5 | 0.2389 | mV | fast_hot | 0.0359 | 0.2389 | met on the schematic |
| temperature error -40 to 125 C, typical-corner coefficients, 3 sigma of mismatch (model) | at least -3, at most 3 | -3.9141 | C | slow_cold, 3sigma of 20 samples | -3.9141 | 3.4439 | missed on the schematic |
| temperature error, stretch goal (model) | at least -1.5, at most 1.5 | -3.9141 | C | slow_cold, 3sigma of 20 samples | -3.9141 | 3.4439 | missed on the schematic (stretch) |
| self-checking bench around the comparator model, failed checks | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 % derate | at least 0 | 797.83 | ns | typical | 797.83 | 797.83 | met |
| worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.11329 | ns | typical | 0.11329 | 0.11329 | met |
| routing, antenna and placement violations after detailed routing | at most 0 | 0 |  | typical | 0 | 0 | met |
| time with ready high and a wrong range code, a discharged 2 pF switched onto vbe1 after ready | at most 0 | 0 | us | typical temp=-40 | 0 | 0 | met on the schematic |
| range changes while vth1 ramps slowly through vbe1 after ready | at least 1, at most 1 | 1 |  | typical temp=27 | 1 | 1 | met on the schematic |
| time from a dem_step edge until vbe2 - vbe1 stays within 10 uV of its settled value, 2 pF on vbe, vbe1 and vbe2, worst edge of a rotation | at most 20 | 0.7442 | us | slow_cold temp=-40 | 0.3979 | 0.7442 | met on the schematic |
| offset left by the controller's code, comparator 1 with +6 mV injected | at most 2.5 | 0.1161 | mV | typical temp=27 | 0.1161 | 0.1161 | met on the schematic |
| offset left by the controller's code, comparator 2 with -9 mV injected | at most 2.5 | 0.9439 | mV | typical temp=27 | 0.9439 | 0.9439 | met on the schematic |
| comparator offset left at the trip temperature, trimmed at -40 C and tripped at 90 C or trimmed at 125 C and tripped at 30 C, worse direction | at most 2.5 |  | mV |  |  |  | not measured |
| temperature error -40 to 125 C after a one-point trim at T0, 3 sigma of mismatch (model) | at least -1.5, at most 1.5 | 2.4723 | C | slow_cold, 3sigma of 20 samples | -0.98469 | 2.4723 | missed on the schematic |
| temperature error -40 to 125 C after a one-point trim at T0, 3 sigma of mismatch (model), stretch goal | at least -1, at most 1 | 2.4723 | C | slow_cold, 3sigma of 20 samples | -0.98469 | 2.4723 | missed on the schematic (stretch) |
| bias loop from a plain .op started dead, dVbe across R / (nf*VT*ln24), every corner at its own supply | at least 0.96, at most 1.04 | 1.0149 |  | fast_hot temp=125 | 1.002 | 1.0149 | met |
| bias loop from a plain .op started dead, dVbe across R / (nf*VT*ln24), every process corner at 1.62 V | at least 0.96, at most 1.04 | 1.0148 |  | fast_hot temp=125 vdd=1.62 | 1.002 | 1.0148 | met |
| bias current back within 1 % of its value before a 20 us dip of vdda to 0 V, time from the supply's return | at most 100 | 5.9832 | us | fast_hot temp=125 | 3.8402 | 5.9832 | met |
| PTAT branch current, sigma over mean of 20 mismatch samples, both temperature ends | at most 0.014 | 0.010599 |  | typical temp=-40, sigma/mean of 20 samples | 0.008936 | 0.010599 | met |

The six drawn blocks' own configurations passed whole in the same run
(`SIGNOFF PASS` for kw_bias, kw_bjt_array, kw_comparator, kw_mirror,
kw_opamp and kw_trim_dac: the kit's DRC with zero errors, LVS matched, the
block's own row, and the layout faults of the array, the comparator and the
bias leaf caught). All three planted faults of the front end were caught:
compensation wired to Q1 (function_typical), the PTAT resistor built of rsil
alone, drawn by `make layout` (model_vbe_match), and a SAR that clears the
wrong bit (logic_bench).

Every other transistor, logic and flow row is met at every corner it names.
Four rows stand in `signoff/pending` with their figures: temperature_error,
missed at both crossed corners and held out of reach in the specification's
limits with the three attempts of failure note 7.4 in `doc/attempts/`;
dvbe_sigma, 0.0621 mV against 0.06 on the extracted array, a limitation of
signoff's extraction (failure note 1.6), with 0.0117 mV on the schematic
array standing in; temperature_error_trimmed, 2.47 °C at slow_cold from a
per-sample figure that takes two signs there while no sample's error passes
1.03 °C (failure note 9.5); and comparator_hot_trip, one run of 20 without a
value (failure note 8.9), with 0.06 to 1.09 mV in the other 19. The
stretch rows temperature_error_stretch and temperature_error_trimmed_stretch
are missed, and vbe_spread_stretch is met. Runs at corners outside the locked set are
recorded in doc/crossings.rst.

The read-out error from the same run (`python3 -m model.summary` on its
model runs) is given below without and with the one-point trim at 50 °C
(mean ± 3σ of 20 samples, model, °C). The trimmed figures include the noise
frozen into the trim by 36 reads and a ±0.1 °C error of the trim
temperature, both estimates. The last column uses coefficients fitted with
the compensation off and is printed without a limit.

| Corner | Untrimmed | Trimmed | Trimmed, compensation off |
|---|---|---|---|
| typical | −1.526 to +1.724 | +0.675 to +1.083 | +0.481 to +0.938 |
| slow_cold | −3.914 to −2.608 | −0.985 to +2.472 | −1.112 to +2.042 |
| fast_hot | +1.857 to +3.444 | +0.672 to +1.268 | +0.542 to +1.086 |

The trim removes most of the resistor and HBT corner terms that the
compensation was built to reduce. At slow_cold the trimmed curve has peaks
of both signs, so the band of the signed worst error per sample is wide
there (failure note 9.5).

dvbe_sigma is 0.0621 mV on the extracted array in this run, against
0.0117 mV on the schematic array (`signoff sim signoff/kilnwatch.toml
core_match --corner typical --schematic --samples 20` on the sources of
commit ddd0737, whose circuits are those of this run), because signoff's
extraction writes each rotated group as one device with one mismatch draw
(failure note 1.6). A single rotation phase of ΔVbe has a σ of 0.8 to
1.1 mV on the schematic array, so a reading averages the three phases
(datasheet, section 3.4).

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
and prints its figures (ready time, largest lv terminal voltage, largest HBT
collector-emitter voltage, supply current). The second passes the tests: it
installs what is missing, runs the project's own tests, then `signoff run`
whole on each configuration in `signoff/` (one `kw_*.toml` for each drawn
block, `kilnwatch.toml` for the front end).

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
| `make coefficients` | the read-out coefficients, plain, trimmed and trimmed with the compensation off, in `model/coefficients*.json`, from 20 typical samples |
| `make model-plots` | the temperature error and comparator offset curves of the datasheet |
| `make error-attempts` | the temperature error of the design changes in failure note 7.4 |
| `make noise` | noise estimates from `.noise` at the three corners |
| `make plots` | the Vbe and ΔVbe curves and the layout views |
| `make compensation`, `make trim-lsb` | the compensation unit sweep, the trim step against temperature |
| `make comparator-sigma` | the comparator's input offset spread over 300 samples, schematic and extracted |
| `make vth-ramp` | one slow threshold ramp through vbe1 |
| `make gmid` | the gm/ID tables used for sizing, with `characterization/lookup.py` |

`.ci/run` on a clean clone of commit ea3a351 took 28 minutes of wall time
and 11,004 s (183 core-minutes) of user time on the 8-core machine, under
the 200 core-minutes that CI may use. On a machine of 2 cores it would take
about 92 minutes (an estimate: the user time halved). The same benches took
203 core-minutes in the run of 5c68ce4 and 176 in the run of 8180023, and
most of the difference is the machine: vbe_spread, which no change since
has touched, took 41.5 core-minutes against 46.1 and 37.4. The CPU times of
this machine vary by up to half between two runs of one deck at different
hours, and each run is slower while the other cores are busy, so the margin
to 200 core-minutes is not assured. What was tried against the growth that
the drawn blocks brought is in failure notes 8.7 to 8.9. The table below
gives each bench's share in the run of ea3a351, read from the first and last
file times of its run folders (one ngspice thread a run, so a run's wall
time is close to its CPU time).

| Bench | Runs | Core-minutes | Largest run, minutes |
|---|---|---|---|
| startup | 16 | 54.6 | 3.9 |
| vbe_spread | 6 | 41.5 | 7.2 |
| model | 63 | 20.4 | 0.5 |
| comparator | 60 | 17.0 | 1.0 |
| comparator_hot_trip | 20 | 15.0 | 4.2 |
| vth_ramp | 1 | 6.1 | 6.1 |
| core_match | 20 | 5.2 | 0.3 |
| dem_settle | 6 | 5.0 | 0.9 |
| calibration | 1 | 4.8 | 4.8 |
| bias_sigma | 40 | 4.4 | 1.5 |
| opamp | 12 | 3.9 | 1.3 |
| bias_dc | 12 | 1.6 | 0.2 |
| flow | 1 | 1.5 | 1.5 |
| bias_restart | 6 | 1.5 | 0.3 |
| bias_startup | 6 | 0.8 | 0.1 |
| function | 7 | 0.5 | 0.1 |
| logic | 1 | 0.0 | 0.0 |
| drawn blocks, faults, tests | | about 4 | |

The whole-circuit transients (startup, calibration, vth_ramp) run with
trtol at its default under d_cosim and with KLU, which cut the start-up
testbench from 7 to 15 CPU minutes a run to under 3 (failure note 8.2), and
with a largest step of 50 ns (failure note 8.4). A clock source with no
breakpoints would save two fifths more of their time, but it stopped some
start-up runs with a timestep too small, so the pulse clock stays (failure
note 8.6). The comparator's trip sweeps run in one pass from an operating
point with cal open (failure note 8.3). Before these changes, the CI run of
commit 4381bd7 took 268 core-minutes, and in the run of d71f1e3 one
comparator run passed the 30-minute time-out.

## 4. Documents

| Document | Content |
|---|---|
| doc/datasheet.rst | pins, operation, characteristics and curves |
| doc/compensation.rst | sizing of Q0's compensation units from the three-corner sweep |
| doc/design_review.rst | the plan's review findings, fixes and the runs that cover them |
| doc/failures.rst | every design failure met, with its cause and fix |
| doc/attempts/ | the three recorded attempts on the temperature error at the crossed corners |
| doc/layout.rst | the drawn BJT array, mirror bank, op-amp and trim DAC |
| doc/crossings.rst | runs at corners outside the locked set |
