# Theta-Tank

Theta-Tank is a 2.4 GHz LC oscillator IP on IHP SG13G2 for the radio of a duty-cycled wireless sensor chip. Its main figure is a frequency within 1 MHz of final 100 ns after enable. The tank uses four antiseries pairs of sg13_lv_pmos varactors whose center taps see a chosen baseband and second-harmonic impedance (rppd to the tune pin and cap_cmim to ground), so that the amplitude-to-capacitance conversion of the varactors stays small while the swing grows. The gates of the four pairs are AC-coupled to the tank and biased at four staggered levels from an always-on divider, which spreads their C-V transitions over the tune window at every corner.

An NMOS cross-coupled sg13_lv pair with an NMOS tail mirror drives the tank, which is completed by an off-core 2 nH differential coil (Q of 12 at 2.4 GHz), a two-bit switched cap_cmim bank and a fixed cap_cmim. An AC-coupled source-coupled buffer with rppd loads drives the 30 fF per side of a divider input.

```
             vdd ---- coil center tap
                 lp o-----------------o ln      coil (off core, bench model)
                  |                   |
  +---------------+-------------------+---------------+
  | core                                              |
  |   varactor_pair x4  p -Cc- gp |< ct >| gn -Cc- n  |
  |                     gp, gn <- R_g <- g0..g3       |
  |                     ct <- R_ct <- tune, Cct to vss |
  |   capacitor_bank    fixed cap, b0 and b1 switched |
  |   cross_pair        NMOS pair and tail            |
  +------+--------------------+-------------+---------+
         | g0..g3             | nbias       | lp, ln
   gate_divider (always on)  bias          buffer -> outp, outn
                          (iref mirror,
                           enable, pull-downs)
```

The design and its derivations are in `doc/`: `datasheet.rst` (functions, pins, every row with its source, the error budget and the area), `center_tap.rst` (varactors, divider and the cancellation condition), `leaf_cells.rst` (pair, bank, bias and buffer), `model.rst` (the Verilog-A model, its fit and its sweeps), `design_review.rst` (faults found in the plan and what covers them), `layout.rst` (the core's floorplan, its tank lines and the extracted core against its schematic), `supply.rst` (supply pushing and the divider's tap capacitors), `stress.rst` (the device_stress row and the tail ratio that meets it) and `design_failures.rst` (failures met during the design, with cause and fix).

Theta-Tank holds no logic to synthesise. The enable inverters and the gates that bias the bank switches are transistor cells of bias and capacitor_bank, so it has no OpenROAD flow and no logic fault.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| en | input | Enable, active high, CMOS level |
| tune | input | 0.1 to 1.1 V, a higher voltage gives a lower frequency |
| b0, b1 | input | Coarse band, static, a set bit adds capacitance |
| iref | input | 50 uA reference current into the IP |
| lp, ln | inout | Coil terminals; the coil center tap connects to vdd |
| outp, outn | output | Differential clock into 30 fF per side |

## Results

The core (four varactor_pair, capacitor_bank and cross_pair) and bias are drawn and extracted; gate_divider and buffer are schematics. Every whole-circuit figure below comes from the extracted core and bias in the run of `signoff run signoff/theta_tank.toml` on this revision, whose last line is SIGNOFF PASS: every binding row passes and every planted fault is caught. The rows that it misses are stretch rows, which gate nothing, and `signoff/pending` lists them with the error budget's worst-case sum, the tank lines' inductance that the extraction cannot hold, and the parts not built yet. Every whole-circuit row simulates the tank lines' lumped element between the coil and the core (`doc/layout.rst`). The cv bench and the rows built on it simulate the varactor_pair schematic alone, and the model rows compare the Verilog-A model with the extracted core in the same run. Each figure is the worst value over the row's corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), with -20 and 85 C where the row names them. signoff's status column reads "on the schematic" for every row, because two of the four listed cells have no layout; the cells file of each run holds the extracted core and bias ("extracted by the project"). `doc/datasheet.rst` lists the same rows with the bench of each.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| function_typ, frequency error 100 ns after enable | at most 1 MHz | 0.024 MHz | tt, tune 0.6 V | extracted core |
| settle_frequency | at most 1 MHz | 0.036 MHz | fast, tune 0.1 V (9 runs) | extracted core |
| settle_amplitude, share of final amplitude | at least 90% | 99.96% | slow, tune 1.1 V (9 runs) | extracted core |
| coverage, band margin within one code | at least 0 MHz | 14.8 MHz | tt, 85 C | extracted core |
| pushing, 60% to 100% tail | at most 6 MHz | 5.22 MHz | slow | extracted core |
| pushing_mismatch, 10 samples | at most 6 MHz | 4.33 MHz | tt, sample 1 | extracted core |
| swing, differential output peak | at least 400 mV | 506 mV | slow, 85 C | extracted core |
| power | at most 5.8 mW | 4.57 mW | tt | extracted core |
| idle_current, reference off | at most 2 uA | 0.58 uA | fast | extracted core |
| quiet, output swing when disabled | at most 4 mV | 0.067 mV | tt | extracted core |
| startup, small-signal loop gain | at least 2 | 2.25 | fast (code 3) | extracted core |
| monotonic, tuning-gain reversals of every code | 0 | 0 | every corner | model |
| model_agreement, model against extracted core at mid tune | at most 1% | 0.28% | slow | model and extracted core |
| phase_noise (stretch, Leeson estimate) | at most -112 dBc/Hz | -110.73 dBc/Hz, missed | slow | extracted core |
| kvco_ratio (stretch), largest over smallest tuning gain in the band | at most 2 | 1.62 | tt | model |

The project adds rows of its own:

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| coverage_calibrated, transient band margin of the code that the calibration rule picks | at least 0 MHz | 14.8 MHz | tt, 85 C | extracted core |
| model_tune_limits, model against extracted core at tune 0.1 and 1.1 V | at most 1% | 0.29% | slow | model and extracted core |
| tuning_monotonic, reversals of the large-signal tuning curve from the transistor C-V | 0 | 0 | every corner at -20 and 85 C | varactor_pair schematic |
| tap_drift, settled against held divider taps | at most 1 MHz | 0.040 MHz | slow | extracted core |
| pushing_taps_settled, reference stepped from 30 to 50 uA with the divider taps held | at most 6 MHz | 5.09 MHz | slow | extracted core |
| pushing_low_supply, 60% to 100% tail at the fast corner, 1.08 V, -20 and 85 C | at most 6 MHz | 4.43 MHz | fast, 1.08 V, -20 C | extracted core |
| pushing_typical_low_supply, 60% to 100% tail at tt, 1.08 V and 85 C | at most 6 MHz | 4.93 MHz | tt, 1.08 V, 85 C | extracted core |
| startup_mismatch, loop gain of 20 mismatch samples | at least 2 | 2.12 | fast, sample 1 | extracted core |
| off_carrier, strongest line 5 to 100 GHz off the carrier's harmonics | at most -40 dBc | -90.9 dBc | fast, tune 1.1 V (9 runs) | extracted core |
| device_stress, largest terminal voltage of a thin-oxide device | at most 1.65 V | 1.628 V gate-bulk of the cross-coupled pair | fast, code 0, -20 C, tune 0.1 V | extracted core |
| ctap_reduction (stretch) | at least 2 | 0.75, missed | fast | extracted core |
| growth_error (stretch), error over 2 ns windows once past half of final amplitude | at most 1 MHz | 6.54 MHz, missed | tt, tune 1.1 V | extracted core |
| settle_time, enable to the last 2 ns window more than 1 MHz from final | at most 80 ns | 16 ns | tt, tune 0.1 V | extracted core |
| supply_step, supply pushing 70 to 90 ns after a 20 mV step | at most 50 MHz/V | 49.6 MHz/V | slow | extracted core |
| supply_settled, supply pushing once the divider taps have settled | at most 50 MHz/V | 43.5 MHz/V | tt | extracted core |
| supply_excursion (stretch), largest supply pushing over 10 ns windows sliding 1 ns from the step to the end of the burst | at most 50 MHz/V | 160 MHz/V, missed | slow | extracted core |

pushing_low_supply and pushing_typical_low_supply hold the pushing step at 1.08 V, where the divider's taps sit lowest against the tune voltage. The taps rise with temperature (`doc/center_tap.rst`, Gate taps), which holds the step within 6 MHz at both ends of the supply and temperature ranges. Over every crossing of 1.08 and 1.32 V with -20 and 85 C at tt, slow (ss, wcs passives) and fast (ff, bcs passives), the largest step is 5.22 MHz, at the slow corner itself (`doc/crossings.rst`). With the passives crossed against the transistors, ff with wcs passives at 1.08 V and 85 C reads 6.07 MHz, which `signoff/pending` lists.

Every enabled bench picks its code by the calibration rule (`doc/datasheet.rst`, Coarse bands), which picks code 1 at tt, 0 at slow and 3 at fast at -20, 27 and 85 C.

The error budget (`make budget`, from the same run's values and the model's sweeps) sums the corner, temperature, supply, amplitude and mismatch terms of the frequency error within a burst, at the conditions of `doc/conditions.toml` (10 mV supply change, 1 C and 5% tail change). Its supply term is the supply excursion (supply_excursion) at 10 mV, 1.60 MHz at slow. The root-sum-square is 1.73 MHz and the worst-case sum 2.45 MHz, both over the 1 MHz main figure, led by the supply excursion and the pushing step (0.65 MHz). `signoff/pending` lists the budget.

The device_stress row reads node voltages at fast, 1.32 V, in the code that the calibration picks and in code 0 (every bank switch off), against the 1.65 V VGS maximum of sg13_lv devices in the SG13G2 Process Specification (sections 2.1 and 2.2). Its largest figure is the gate-bulk voltage of the cross-coupled pair, whose gate swings above vdd over the substrate, and the tail ratio of 44 holds it below the rating with nominal device parameters. With mismatch, draws that raise the tail current take it above the rating (`doc/stress.rst`).

The core's own configuration, `signoff run signoff/core.toml` (kind analog), gives SIGNOFF PASS on this revision: zero DRC errors, an LVS match, and core_settle, the frequency error of the core 100 ns after enable with an ideal tail reference and ideal gate taps, at most 0.031 MHz (fast, tune 0.6 V) against 1 MHz on the extracted core at the three corners. `layout/merge_fingers.py` merges Magic's 844 fingers into 25 devices, and signoff's note "decks with kit devices that are in no layout: core (24)" comes from the merged devices, which no layout holds as drawn.

The phase noise is an estimate: ngspice has no periodic noise analysis, so the noise bench takes the loaded tank's noise and Q from .noise and AC, assumes that the pair adds three times the tank's own noise, and adds the FM noise of the varactor bias nodes through the small-signal tuning gain, bounded by taking the four pairs as fully correlated. The ctap_reduction row compares the chosen termination (1.6 kohm and 0.26 pF) with 15 pF added; `doc/center_tap.rst` explains the choice and why the lower impedance does better in the whole circuit.

`doc/enable_tt.png` is the plot that `make enable` writes (`theta_tank/plot.py`, from the enable run at tt and tune 0.6 V): the tank amplitude and the frequency error of each 2 ns window from enable on.

## Layout

`doc/layout.rst` gives the floorplan, the matching, the wiring capacitance from the extraction, the tank lines, the tail current's return and the causes of the extracted core's offset against its schematic. The core is 130 by 190.5 um (24765 um2). The tail current leaves M3's sources on a Metal2 strap and a Metal4 plane and reaches vss ports on both side edges through a band of Metal2 to Metal5, 0.34 ohm in all (`make return`). `make layout` draws it in batch Magic from `layout/*.tcl`, `make extract` extracts it through `signoff extract layout/extract.toml core` and merges each device's parallel fingers into one (`layout/merge_fingers.py`). GDS and extraction stay in `build/`.

bias is drawn as a cell of its own by `layout/bias.tcl` (49.86 by 19.75 um, 985 um2) and extracted the same way through `layout/extract_bias.toml`; the whole-circuit configuration simulates the extracted bias, and bias's schematic no longer carries estimated wire loads. Its own configuration, `signoff run signoff/bias.toml` (kind analog), gives SIGNOFF PASS: zero DRC errors, an LVS match, and reference_voltage, v(iref) with 50 uA into the reference diode and en high, at 561 mV (fast) to 708 mV (slow) against 530 to 740 mV on the extracted layout.

![core layout](doc/core_layout.png)

## Use

The design tools come with the machine: ngspice, xschem, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE`, and `signoff`, the sign-off command that this project needs. Python packages are in `requirements.txt` (numpy, scipy, pytest, matplotlib); the Makefile installs them.

| Command | What it does |
|---|---|
| `make enable` | Builds the netlists, the layout and its extraction, the tank lines' element and the model, and runs the main job, the enable transient at the typical corner at mid tune, printing its figures and writing `build/enable_tt.png` |
| `make layout`, `make extract` | Draws the core in batch Magic and extracts it, printing the wiring capacitance of p, n, the center taps and the tail |
| `make lines` | The tank lines' partial inductance and resistance from the drawn strips, as a segment network and as the lumped element that the whole circuit carries (`build/lines/`, part of `make` and `make check`) |
| `make record` | The lines bench at the three corners: the lumped element against the segment network and the schematic, extracted and extracted-with-lines resonance, Q and loop gain, recorded in `doc/layout_lines_table.rst`, and the block weights of `layout/line_weights.toml` |
| `make line-modes` | The line_modes bench at the three corners with the cross pair as extracted and on the kit's RF model, recorded in `doc/layout.rst` |
| `make return` | The resistance of the tail current's return from a sheet-and-via solve on the drawn core, the drop at 2.2 mA and the current density of every tail and supply path against the kit's limits, recorded in `doc/layout.rst` (not in CI) |
| `make range-record` | The extracted core's offset and range against its schematic split into causes, recorded in `doc/layout_range_table.rst` |
| `make check` | The test command: builds the netlists, the layout and the extraction, runs pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make termination` | The center-tap sweep of R_ct and Cct behind the chosen termination (schematic, recorded in `doc/center_tap.rst`) |
| `make crosscap` | The cross-coupled pair's large-signal capacitance against amplitude at the three corners (leaf schematic) |
| `make band-pushing` | The pushing step at tune 0.1 and 1.1 V at the three corners on the extracted core (recorded in `doc/crossings.rst`) |
| `make crossings` | The enable, pushing, coverage and idle benches at the crossings of the ranges on the extracted core (`records/crossings.toml`, recorded in `doc/crossings.rst`) |
| `make model` | Compiles the Verilog-A modules in `model/` with OpenVAF into `build/model/` (part of `make` and `make check`) |
| `make sweeps` | The model bench at the three corners and -20, 27 and 85 C: every code's tuning curve and the tuning gain, recorded in `doc/sweeps.csv`, `doc/sweeps_figures.csv`, `doc/sweeps_table.rst` and two plots (`doc/model.rst`) |
| `make budget` | The error budget from the last `signoff run signoff/theta_tank.toml` and the recorded sweeps, printed and written to `doc/budget_table.rst` |
| `python3 -m theta_tank.datasheet` | The datasheet's generated tables and its enable and pushing plots, from the last signoff runs and the recorded sweeps |
| `python3 -m theta_tank.budget [VALUES SWEEPS CONDITIONS] [--rst FILE]` | The error budget of the frequency within a burst: the corner, temperature, supply, amplitude and mismatch terms, their worst-case sum and root-sum-square against 1 MHz, from signoff's `build/signoff/theta_tank/spec/values.csv`, the model's `doc/sweeps.csv` and the conditions in `doc/conditions.toml` |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, which also names every part that is not built yet. CI (`.ci/run`) installs what it uses and runs `make check`.

## Benches

Each bench is a plain ngspice deck in `benches/` on the whole circuit (`spice/theta_tank.spice`) with the coil model, the supply through 0.5 ohm, en and the coarse pins through 1 kohm (en with a 100 ps edge), tune through 1 kohm, 30 fF cap_cmim loads on the outputs and a seeded random current across lp and ln in place of device noise. Every enabled bench first picks its coarse code by the calibration rule (`benches/select_code.spice`): the frequency is measured at tune 0.1 V and 1.1 V in each code, and the code whose two frequencies hold 2.400 to 2.4835 GHz with the largest smaller margin, min(f(0.1 V) - 2.4835 GHz, 2.400 GHz - f(1.1 V)), is picked, the lowest code on a tie. A frequency-lock loop or a production test can apply it. The benches estimate each frequency by the small-signal resonance with the oscillator enabled, raised by 20 MHz at 0.1 V and 17.5 MHz at 1.1 V for the settled oscillation, and the coverage bench checks the pick in transient (`doc/datasheet.rst`, Coarse bands). Python post scripts in `theta_tank/` measure the waveforms.

| Bench | Figures |
|---|---|
| enable | frequency error and amplitude share from 100 ns after enable, output swing, power, final frequency, and the strongest spectral line away from the carrier's harmonics (a mode of the tank lines would show there) |
| pushing | frequency step for a tail step from 60% to 100% of its value at the full reference: the reference holds 26 and then 32 uA before it steps to 50 uA, the tail current is the mean current into the coil's center tap, and the frequency at a 60% tail is interpolated between the two lower levels, which must bracket it (the frequency rises with the tail more slowly as the tail grows, so the interpolated step reads a little high) |
| coverage | transient band margin at tune 0.1 and 1.1 V of the calibrated code and of every code whose estimated margin is within 25 MHz of it, the code that the rule picks on the transients, the calibrated code's shortfall against it, and the largest margin (a lower bound of the best of four) |
| idle | disabled supply current and output swing |
| startup | small-signal loop gain of the pair against the loaded tank |
| noise | Leeson estimate of phase noise at 1 MHz, with the FM noise of the varactor bias nodes |
| ctap | frequency step for the reference stepped from 30 to 50 uA with the chosen center-tap capacitor and with 15 pF added |
| drift | settled frequency, and the frequency step for the reference stepped from 30 to 50 uA, with the divider taps as drawn and held at their DC value |
| supply | frequency change per volt of a 20 mV supply step during the burst: the largest over 10 ns windows sliding 1 ns from the step to the end of the burst, in the window 70 to 90 ns after it, and with the divider taps settled (one run with the oscillator off for 700 us between two bursts, and a random current step at each enable in place of noise) |
| cv | C-V of varactor_pair, and the large-signal tuning curve of the four pairs (leaf schematic) |
| stress | largest gate-source, gate-drain, drain-source and gate-bulk voltage of each thin-oxide device of the core and buffer, from node voltages |
| crosscap | large-signal capacitance of the cross-coupled pair against amplitude (leaf schematic, not in CI, no row) |
| lines | small-signal resonance, tank resistance, Q and loop gain of the extracted core joined, behind the lumped lines and behind the segment network, codes 0 to 3 (`make record`, not in CI, no row) |
| line_modes | enable transient behind the segment network, the strongest line above 10 GHz off the carrier's harmonics at the blocks' taps, with the cross pair as extracted and on the kit's RF model (`make line-modes`, not in CI, no row) |
| model (command, `theta_tank/model.py`) | the model's block runs (leaf schematics and one extracted varactor), the extracted core's capacitance over tune and its reference transients at tune 0.1, 0.6 and 1.1 V, then the model's frequency at the same tunes and its tuning ramps; f_error_pct, f_error_limits_pct, reversals, kvco_ratio and coverage_mhz |
| core (in `signoff/core.toml`) | the core alone with the coil, the buffer as its load, an ideal tail reference, ideal gate taps and the fixture's tune and enable sources |
| bias (in `signoff/bias.toml`) | bias alone with an ideal 50 uA into iref as in the fixture, en high and vdd at the corner; reference_voltage |

Benches that name a net inside the core (ctap, noise, stress) use the extracted core's flat names (`xdut.xcore.xpair0_ct`), and ngspice stops on a missing one.

## CI time

A clean-clone CI run of this design and its benches (`.ci/run` with an empty HOME, nothing else on the machine) took 26.6 minutes on 8 cores and 165 CPU minutes, including the netlists, the layouts of the core and bias and their extraction, the tank lines' element, the Verilog-A model, pytest (313 tests), the main job (`make enable`), and `signoff run` on `signoff/bias.toml`, `signoff/core.toml` and `signoff/theta_tank.toml`, each ending SIGNOFF PASS. The whole-circuit configuration takes 20 minutes for its rows and 2 minutes for its two planted faults, of which the supply-switch fault redraws and re-extracts bias.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; the first lines of each say that it is a deliberate test bug.

| Fault | Patch | Configuration | Caught by |
|---|---|---|---|
| Supply switch of the buffer bias driven by en in place of enb, in bias's schematic and layout script alike (its build redraws and re-extracts bias) | `tests/faults/supply_switch_polarity.patch` | `signoff/theta_tank.toml` | idle_current (499.6 uA at fast) |
| Via3 of the g2 track to its varactor pair left off in the core layout | `tests/faults/gate_via_missing.patch` | `signoff/core.toml` | lvs |
| Top resistor of the gate divider entered as 161.3 um in place of 1613 um | `tests/faults/divider_decimal_slip.patch` | `signoff/theta_tank.toml` | monotonic (model) |
