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

The design and its derivations are in `doc/`: `center_tap.rst` (varactors, divider and the cancellation condition), `leaf_cells.rst` (pair, bank, bias and buffer), `design_review.rst` (faults found in the plan and what covers them) and `design_failures.rst` (failures met during the design, with cause and fix).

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

Every figure below comes from the schematics (xschem netlists with estimated wire loads, no layout yet), in the CI run of `make check` on this revision (`signoff run signoff/theta_tank.toml`, 135 pytest tests passed, verdict SIGNOFF OPEN). Each is the worst value over the row's corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), with -20 and 85 C where the row names them.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| function_typ, frequency error 100 ns after enable | at most 1 MHz | 0.026 MHz | tt, tune 0.6 V |
| settle_frequency | at most 1 MHz | 0.032 MHz | slow, tune 0.6 V (9 runs) |
| settle_amplitude, share of final amplitude | at least 90% | 99.99% | slow, tune 0.6 V (9 runs) |
| coverage, band margin within one code | at least 0 MHz | 14.4 MHz | fast, 85 C |
| pushing, 60% to 100% tail | at most 6 MHz | 3.07 MHz | slow |
| pushing_mismatch, 10 samples | at most 6 MHz | 2.89 MHz | tt |
| swing, differential output peak | at least 400 mV | 542 mV | slow, -20 C |
| power | at most 5.8 mW | 5.22 mW | tt |
| idle_current, reference off | at most 2 uA | 0.50 uA | fast |
| quiet, output swing when disabled | at most 4 mV | 0.021 mV | fast |
| startup, small-signal loop gain | at least 2 | 2.67 | fast |
| monotonic (model) | no reversal | not built | pending |
| model_agreement | at most 1% | not built | pending |
| phase_noise (stretch, Leeson estimate) | at most -112 dBc/Hz | -110.1 dBc/Hz, missed | tt |
| kvco_ratio (stretch, model) | at most 2 | not built | pending |

The project adds rows of its own:

| Row | Limit | Worst value | Where |
|---|---|---|---|
| tuning_monotonic, reversals of the large-signal tuning curve from the transistor C-V | 0 | 0 | every corner at -20 and 85 C |
| tap_drift, settled against held divider taps | at most 1 MHz | 0.38 MHz | tt |
| pushing_taps_settled | at most 6 MHz | 3.12 MHz | slow |
| ctap_reduction (stretch) | at least 2 | 0.047, missed | tt |

The phase noise is an estimate: ngspice has no periodic noise analysis, so the noise bench takes the loaded tank's noise and Q from .noise and AC, assumes that the pair adds three times the tank's own noise, and adds the FM noise of the varactor bias nodes through the small-signal tuning gain, bounded by taking the four pairs as fully correlated. The ctap_reduction row compares the chosen 75 fF center-tap capacitor with 15 pF added; `doc/center_tap.rst` explains why the lower impedance does better in the whole circuit at tt and slow.

`doc/enable_tt.png` is the plot that `make enable` writes (`theta_tank/plot.py`, from the enable run at tt and tune 0.6 V, schematic): the tank voltage and the frequency error of each 10 ns window from 100 ns after enable.

## Use

The design tools come with the machine: ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that this project needs. Python packages are in `requirements.txt` (numpy, scipy, pytest, matplotlib); the Makefile installs them.

| Command | What it does |
|---|---|
| `make enable` | Netlists the schematics and runs the main job, the enable transient at the typical corner at mid tune, printing its figures and writing `build/enable_tt.png` |
| `make check` | The test command: pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, `signoff/pending`, which also names every part that is not built yet. CI (`.ci/run`) installs what it uses and runs `make check`.

## Benches

Each bench is a plain ngspice deck in `benches/` on the whole circuit (`spice/theta_tank.spice`) with the coil model, the supply through 0.5 ohm, en and the coarse pins through 1 kohm (en with a 100 ps edge), tune through 1 kohm, 30 fF cap_cmim loads on the outputs and a seeded random current across lp and ln in place of device noise. Every enabled bench first picks its coarse code as a calibration would: the code whose small-signal resonance at mid tune lies nearest the band center. Python post scripts in `theta_tank/` measure the waveforms.

| Bench | Figures |
|---|---|
| enable | frequency error and amplitude share from 100 ns after enable, output swing, power, final frequency |
| pushing | frequency step for a tail step from 60% to 100% |
| coverage | band margin at tune 0.1 and 1.1 V of the two codes nearest the band (a lower bound of the best of four) |
| idle | disabled supply current and output swing |
| startup | small-signal loop gain of the pair against the loaded tank |
| noise | Leeson estimate of phase noise at 1 MHz, with the FM noise of the varactor bias nodes |
| ctap | pushing with the chosen center-tap capacitor and with 15 pF added |
| drift | settled frequency and pushing with the divider taps as drawn and held at their DC value |
| cv | C-V of varactor_pair, and the large-signal tuning curve of the four pairs |

## CI time

The last two CI runs of this circuit took 14.0 and 14.8 minutes on 8 cores (96 and 102 CPU minutes), including pytest, 52 bench runs (coverage, ctap and drift each run two transients) and the planted fault. The longest single run took 4.0 and 4.1 minutes (ctap at the slow corner, drift at tt).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Supply switch of the buffer bias driven by en in place of enb | `tests/faults/supply_switch_polarity.patch` | idle_current |
