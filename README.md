# hamix

hamix is a microwatt double-balanced Gilbert-cell downconversion mixer on SKY130 for the 433.92 MHz wake-up receiver of a microcontroller. It converts the RF, fed single-ended through a transformer balun, to a 2 MHz differential IF with a 431.92 MHz LO. Its transconductor pair runs in weak inversion with resistive degeneration, so the gain rests on the ratio of the load to the degeneration resistance. At power-up a calibration trims the IF offset with a 6-bit current DAC and a clocked comparator, in two successive-approximation passes with the comparator inputs swapped between them, and then stops the comparator clock and holds the code.

```
 RF --[balun, bench]--RFP/RFN--+                      +--IFP/IFN--> baseband (0.5 pF each)
            centre tap = VRFCM |                      |
 LOP/LON --[hamix_lonet]--LOGP/LOGN--[hamix_core]-----+----[hamix_trimdac] <-- TRIM[5:0]
                  ^ VLOCM            ^ VBN            |          ^ VBP VBPC
 IREF ---------[hamix_bias]----------+----------------+          |
                                                      +--[hamix_comp] --COMPARE--> [hamix_cal]
                                          COMPARE_CLOCK, SWAP -----^   CLK RST_N CAL_EN -> CAL_DONE
```

## Results

Every figure below comes from the schematic: the whole circuit on transistors in ngspice 45, with the calibration logic co-simulated through d_cosim and Verilator, junction areas and estimated wire loads. The run is `signoff run signoff/hamix.toml` on the sources of this commit, which leaves its tables in build/signoff/hamix/spec/. The offset before calibration and the VDS figures are read from the same run's logs. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch rows use 10 fixed-seed samples at tt.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| conversion gain at 1 mV | at least 10 dB at tt, 8 dB at every corner | 12.47 dB | 13.65 dB | 11.12 dB | gain |
| input 1 dB compression, peak differential at the gates | at least 30 mV | 120.5 mV | 109.8 mV | 126.6 mV | compression |
| least quad VDS at the LO peak, 30 mV input | none | 528 mV | 256 mV | 816 mV | compression |
| least pair VDS at the LO crossing, 30 mV input | none | 280 mV | 296 mV | 262 mV | compression |
| IF offset after calibration, 10 samples | at most 5 mV | 0.99 mV worst | | | cal |
| IF offset before calibration, 10 samples | none | 16.6 mV worst | | | cal |
| calibration time | at most 5 us | 3.78 us | 3.78 us | 3.78 us | cal |
| supply power after calibration | at most 90 uW at tt | 62.6 uW | 55.3 uW | 70.2 uW | cal |
| LO rejection, 10 samples (stretch) | at least 40 dB | 23.7 dB worst | | | gain |
| DSB input-referred noise at 2 MHz (stretch) | at most 30 nV/rtHz | 22.5 nV/rtHz | 20.3 nV/rtHz | 24.5 nV/rtHz | noise |

The noise figure is an estimate from .noise with the quad held static, since ngspice has no periodic noise analysis. The calibration time is measured from a CAL_EN edge at a fixed clock phase. An enable edge just after a clock edge adds up to one clock period (250 ns).

## Use

Two commands set up and run everything on a fresh machine of the project's kind:

```
make sim     # the typical conversion-gain transient, figures printed at the end
make test    # unit tests of the measurements, then signoff run on every configuration
```

`make` installs the Python packages that the measurements import (numpy, pytest) and builds the co-simulation library from the SystemVerilog with `ngspice vlnggen`. The machine must already hold ngspice 45, Verilator, the SKY130A PDK under `$PDK_ROOT`, and `signoff`.

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs and does not contain. It judges the benches against the locked limits in signoff/hamix.limits.toml, which is a committed copy of the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. That list holds every row not yet met and every part of the specification not built yet.

## Design

| block | file | contents |
|---|---|---|
| hamix_bias | spice/hamix_bias.sp | low-voltage cascode mirror from IREF to the tail gate VBN, replica columns for VRFCM and VLOCM, PMOS unit reference for VBP and VBPC |
| hamix_core | spice/hamix_core.sp | nfet_01v8 pair (W 40 um, L 0.5 um) on two long-channel tail sinks, 3.0 kOhm res_high_po degeneration between the sources, nfet_01v8_lvt quad (W 10 um, L 0.6 um), 40 kOhm res_high_po loads, dummies |
| hamix_lonet | spice/hamix_lonet.sp | 1 pF MIM coupling capacitors, 100 kOhm bias resistors from VLOCM, 2 pF MIM decoupling of VLOCM |
| hamix_trimdac | spice/hamix_trimdac.sp | six binary-weighted cascoded PMOS sources of 19 nA units, each steered to IFP or IFN by its bit through its own inverters |
| hamix_comp | spice/hamix_comp.sp | transmission-gate input swap, NMOS-input StrongARM latch, NAND SR latch, output inverter |
| hamix_cal | rtl/hamix_cal.sv | enable synchroniser, two six-bit SAR passes, mean code rounded half up, CAL_SAT, comparator clock gate |
| hamix | spice/hamix.sp | the top level, instances only, with the logic in d_cosim |

The architecture review and its fixes are in doc/design_review.rst. Each design failure met on the way has a short note with its cause and fix in doc/notes/.

## Ports

| port | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| IREF | in | 2 uA into the pin | bench reference current |
| RFP, RFN | in | VRFCM + signal | transconductor gates, from the balun secondary |
| VRFCM | out | about 0.87 V at tt | RF common mode for the balun centre tap, high impedance |
| LOP, LON | in | 400 mV peak differential | LO through 50 ohm per side, coupled on chip |
| IFP, IFN | out | about VDD - 0.57 V | IF outputs, 0.5 pF each |
| CLK | in | CMOS | 4 MHz calibration clock |
| RST_N | in | CMOS | asynchronous reset, active low, which sets the code to mid-scale |
| CAL_EN | in | CMOS | level whose rising edge starts a calibration |
| CAL_DONE | out | CMOS | calibration finished and code held, low whenever CAL_EN is low |
| CAL_SAT | out | CMOS | a pass ended at code 0 or 63 |
| TRIM5 to TRIM0 | out | CMOS | trim code, for test |

## Calibration

CAL_EN is a level. It may rise only once the LO runs and the RF input is quiet, because a static quad has another offset and a received carrier would be trimmed in as offset, and no sooner than 20 us after the supply and IREF are up, when the DAC reference has settled. It stays high until CAL_DONE rises. CAL_DONE falls two or three clock periods after CAL_EN falls, while the code is held, and the controller must see CAL_DONE low before it raises CAL_EN again.

| CLK rising edge after CAL_EN | action |
|---|---|
| 1, 2 | two-flop synchroniser, with the comparator clock started after edge 2, one cycle before the first sampled decision |
| 3 | pass A starts at mid-scale |
| 4 to 9 | pass A decisions, MSB first, and at edge 9 SWAP is set and the code returns to mid-scale |
| 10 to 15 | pass B decisions, each inverted, and at edge 15 the mean code, rounded half up, is loaded and the comparator clock stops |
| 16 | CAL_DONE rises, one period after the last code step |

## Benches

| bench | deck | what it runs | figures |
|---|---|---|---|
| gain | benches/gain.sp | whole circuit, mid-scale code, 1 mV peak differential at the gates, 1.5 us transient with the LO switching, tones fitted over the last 1 us by benches/tone.py | cg_db, lo_rejection_db, gate_mv, if_mv |
| compression | benches/compression.sp | the gain transient at 1, 30, 60, 100, 150 and 220 mV at the gates | ip1db_mv, cg_small_db, quad_vds_min_mv, pair_vds_min_mv |
| cal | benches/cal.sp | whole circuit with the logic co-simulated, RF quiet, LO running, 6 us | offset_before_mv, offset_after_mv, cal_time_us, power_uw, trim_code |
| noise | benches/noise.sp | .noise at 2 MHz on the leaf cells with the quad held at the LO peak | vn_dsb_nv, static_gain_db |

The transient benches start from the DC operating point at full supply, so that their records are not spent on the bias settling. benches/board.sp holds the bench balun (Q of 10 in every winding at 433.92 MHz) and the clock driver, which runs from its own supply so that it stays out of the power figure. The tone fit and the compression point have their own tests in tests/test_tone.py.
