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

RESULTS_TABLE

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
| drift | final frequency and pushing with the divider taps as drawn and held at their DC value |
| cv | C-V of varactor_pair, and the large-signal tuning curve of the four pairs |

CI_TIME
