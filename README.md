# hamix

hamix is a microwatt double-balanced Gilbert-cell downconversion mixer on SKY130 for the 433.92 MHz wake-up receiver of a microcontroller. It converts the RF, fed single-ended through a transformer balun, to a 2 MHz differential IF with a 431.92 MHz LO. Its transconductor pair runs in weak inversion with resistive degeneration, so the gain rests on the ratio of the load to the degeneration resistance. At power-up a calibration trims the IF offset with a 6-bit current DAC and a clocked comparator, in two successive-approximation passes with the comparator inputs swapped between them, and then stops the comparator clock and holds the code. In the IF amplifier mode, set by IFA_EN, a degenerated amplifier raises the IF by about 11 dB onto IFAP/IFAN, and the comparator and the calibration move to its outputs, so that one calibration nulls the offset of the whole IF chain.

```
 RF --[balun, bench]--RFP/RFN--+                      +--IFP/IFN--> baseband (0.5 pF each, default mode)
            centre tap = VRFCM |                      |
 LOP/LON --[hamix_lonet]--LOGP/LOGN--[hamix_core]-----+----[hamix_trimdac] <-- TRIM[5:0]
                  ^ VLOCM            ^ VBN            |          ^ VBP VBPC
 IREF ---------[hamix_bias]----------+----------------+--[hamix_ifamp]--IFAP/IFAN--> baseband (amplifier mode)
                                     +-- VBN ---------^       ^ IFA_EN      |
                                                      +--[hamix_comp] <-----+  --COMPARE--> [hamix_cal]
                         COMPARE_CLOCK, SWAP, IFA_EN, RST_N -------^   CLK RST_N CAL_EN IFA_EN -> CAL_DONE
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit d10b76e, with an empty HOME, which runs `signoff run` on both configurations and leaves its tables in build/signoff/hamix/spec/ and build/signoff/hamix_core/spec/. The later commits change documents, plots and the plots target only. The least VDS figures, the offset before calibration, the amplifier's gain in the cal runs and the model's gains come from the same run's logs. The Gilbert core is simulated from its Magic extraction (capacitance only) in every bench that holds it. The bias, the LO network, the trim DAC, the comparator and the IF amplifier are simulated from their schematics with junction areas and estimated wire loads, and the calibration logic is co-simulated through d_cosim and Verilator. signoff words such rows "met on the schematic", because five of the six blocks are not drawn. The model's gain comes from the real-number model with its parameters from block simulations at the same corner, and the logic's rows from Icarus and the OpenROAD flow. Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The datasheet, doc/datasheet.rst, gives the same figures as minimum, typical and maximum.

### Default mode

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| conversion gain at 1 mV, whole mixer, extracted core | at least 10 dB at tt, 8 dB at every corner | 12.50 dB | 13.66 dB | 11.17 dB | gain |
| conversion gain at 1 mV, extracted core alone (core_cg, hamix_core) | at least 8 dB | 12.63 dB | 13.78 dB | 11.28 dB | core |
| conversion gain at 1 mV, model (model_cg, project) | at least 8 dB | 13.01 dB | 14.32 dB | 11.48 dB | model |
| model against transistors, magnitude | at most 1 dB | 0.51 dB | 0.66 dB | 0.31 dB | model |
| input 1 dB compression, peak differential at the gates | at least 30 mV | 117.5 mV | 107.4 mV | 124.5 mV | compression |
| least quad VDS at the LO peak, 30 mV input | none | 552 mV | 284 mV | 838 mV | compression |
| least pair VDS at the LO crossing, 30 mV input | none | 281 mV | 296 mV | 264 mV | compression |
| IF offset after calibration, 10 samples at each corner | at most 5 mV | 1.15 mV worst | 1.52 mV worst | 1.52 mV worst of both | cal |
| IF offset after calibration, without mismatch | none | 0.94 mV | 1.02 mV | 0.83 mV | cal |
| IF offset before calibration at code 32, 10 samples | none | 12.4 mV worst | 12.9 mV worst | 11.4 mV worst | cal |
| calibration time | at most 5 us | 3.78 us | 3.78 us | 3.78 us | cal |
| supply power after calibration, transistors only | at most 90 uW at tt | 62.7 uW | 55.2 uW | 70.4 uW | cal |
| bias start-up, tails and DAC unit within 1% after a 1 us ramp | at most 20 us | 13.61 us | 14.21 us | 13.35 us | startup |
| LO rejection, 10 samples (stretch) | at least 40 dB | 19.9 dB worst | | | gain |
| DSB input-referred noise at 2 MHz (stretch) | at most 30 nV/rtHz | 22.5 nV/rtHz | 20.3 nV/rtHz | 24.5 nV/rtHz | noise |
| VRFCM ripple during the gain run (project) | at most 3 mV | 2.20 mV | 2.07 mV | 2.36 mV | gain |

The offset row at slow_cold and fast_hot is one row over both corners' 20 samples; its worst, 1.52 mV, is at slow_cold.

### IF amplifier mode

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| supply power after calibration, transistors only (project) | at most 90 uW at tt | 88.97 uW | 77.7 uW | 100.9 uW | cal |
| conversion gain at 1 mV to IFAP/IFAN (project) | at least 20 dB at tt, 18 dB at every corner | 24.18 dB | 26.56 dB | 21.48 dB | gain |
| model against transistors at IFAP/IFAN (project) | at most 1 dB | 0.56 dB | 0.73 dB | 0.35 dB | model |
| mixer's input 1 dB compression at IFP/IFN (project) | at least 30 mV | 120.1 mV | 107.4 mV | 120.2 mV | compression |
| cascade's input 1 dB compression at IFAP/IFAN (project) | at least 15 mV | 20.5 mV | 15.4 mV | 23.7 mV | compression |
| offset after calibration at IFAP/IFAN referred to IFP/IFN, 5 samples at tt, none elsewhere (project) | at most 5 mV | 1.06 mV worst | 1.03 mV | 0.90 mV | cal |
| amplifier DC gain in the cal run, without mismatch | none | 3.73 | 4.27 | 3.20 | cal |
| offset after calibration at IFAP/IFAN, without mismatch | none | 3.83 mV | 4.41 mV | 2.87 mV | cal |
| calibration time (project) | at most 5 us | 3.78 us | 3.78 us | 3.78 us | cal |
| start-up with IFA_EN high, tails, DAC unit and amplifier within 1% (project) | at most 20 us | 13.59 us | 14.79 us | 13.21 us | startup |
| LO rejection at IFAP/IFAN, 10 samples (stretch) | at least 40 dB | 39.9 dB worst | | | gain |
| DSB input-referred noise at 2 MHz to IFAP/IFAN (stretch) | at most 30 nV/rtHz | 22.8 nV/rtHz | 20.5 nV/rtHz | 24.9 nV/rtHz | noise |

### Blocks and logic

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| amplifier supply current, input common mode 0.93 and 1.48 V (project) | at most 15.2 uA at tt | 14.37, 14.75 uA | | | ifamp |
| amplifier output time constant into 0.5 pF (project) | at most 22 ns | 16.7 ns | 18.6 ns | 14.6 ns | ifamp |
| amplifier gain at 2 MHz, worst of both input common modes (project) | at least 9 dB | 11.15 dB | 12.51 dB | 9.73 dB | ifamp |
| amplifier input 1 dB compression (project) | at least 75 mV | 91.0 mV | 84.2 mV | 97.5 mV | ifamp |
| amplifier input-referred noise at 2 MHz (project) | at most 30 nV/rtHz | 24.3 nV/rtHz | 20.9 nV/rtHz | 27.3 nV/rtHz | ifamp |
| amplifier current with IFA_EN low (project) | at most 10 nA | 0.009 nA | 0.007 nA | 0.090 nA | ifamp |
| amplifier settling from IFA_EN (project) | at most 1000 ns | 557 ns | 491 ns | 599 ns | ifamp |
| comparator swap residual, 10 samples, default and amplifier mode (project) | at most 0.75 mV | | 0.136, 0.139 mV worst | | comp |
| comparator decision time, 10 samples, default and amplifier mode (project) | at most 25 ns | | 8.69, 6.26 ns worst | | comp |
| comparator idle current from its inputs, 10 samples, default and amplifier mode (project) | at most 10 nA | | | 5.73, 3.49 nA worst | comp |
| comparator decisions against the select (project) | 0 | 0 | 0 | 0 | select |
| trim DAC worst step error, 10 samples (project) | at most 0.5 LSB | | 0.34 LSB worst | | trimdac |
| trim DAC half-span (project) | 45.6 to 50.4 mV at tt, at least 40.8 mV at every corner | 49.82 mV | 54.66 mV | 44.35 mV | trimdac |
| DAC unit current (project) | 19.16 to 19.94 nA | 19.80 nA | 19.75 nA | 19.90 nA | bias |
| logic bench failures, model with the RTL | 0 | 0 | | | logic |
| unknown outputs after reset, Icarus | 0 | 0 | | | logic |
| setup and hold slack, routed logic, slow and fast Liberty, 5% derate | at least 0 | 1.865 ns, 0.126 ns | | | flow |
| route violations | 0 | 0 | | | flow |

A sampled row's worst is given at the corner where it falls. The offset before calibration is read at code 32, which sends one unit more to IFP than to IFN and so adds half a step to every figure. The power figures cover the transistors only. The logic adds 8.42 uW at tt with CLK left running after calibration and 0.8 nW with CLK stopped (flow bench). In the amplifier mode that running clock would take the IP to 97.4 uW at tt, so CLK must stop after CAL_DONE in that mode for the IP to stay under 90 uW; the clock serves only the calibration. The LO rejection without mismatch is 51.4 to 53.4 dB at the three corners at IFP/IFN and 71.4 to 75.0 dB at IFAP/IFAN, the drawn core's own imbalance, and the stretch rows are judged on the mismatch samples alone. The noise figures are estimates from .noise with the quad held static, since ngspice has no periodic noise analysis; in the amplifier mode the same factor refers the amplifier's own noise, which the LO does not fold. The calibration time is measured from a CAL_EN edge at a fixed clock phase, and the logic bench gives 3.76 to 4.00 us over every phase.

The cal bench over fixed-seed mismatch samples in both modes is recorded in doc/mismatch.rst, and the block benches at five crossings of process, supply, temperature and passives, the amplifier's included, in doc/crossings.rst. The model's long records (gain against level and temperature, two-tone intermodulation, 1,000 calibrations) are in doc/model.rst and doc/logic.rst.

### CPU time

The run above took 21 min 52 s of wall time on 8 cores and 137 CPU-minutes in all (8143 s user, 85 s system), measured with `/usr/bin/time` around `.ci/run`, against the 180 CPU-minutes allowed. A second clean-clone run of `.ci/run`, on commit f260079 with these documents, gave the same value in every row of values.csv and took 20 min 25 s and 133 CPU-minutes. A third, on commit 9f0a5ff after a refactoring of three measurement scripts that changes no figure, gave the same values again and took 19 min 42 s and 128 CPU-minutes. An earlier clean-clone `signoff run signoff/hamix.toml` on commit e695450, with the same benches, gave the same value in every row that both measured.

The table gives each bench's time in that run, summed over its runs from the times of the files in each run folder, so it is wall time per run with 8 runs in parallel, close to CPU time since each ngspice run has one thread. The logic and flow benches have no mode; the amplifier's own bench runs at two input common modes.

| bench | mode | runs | minutes |
|---|---|---|---|
| cal | default | 33 (3 corners and 10 samples at each) | 49.8 |
| cal | amplifier | 8 (3 corners and 5 samples at tt) | 11.5 |
| compression | default | 3 | 8.2 |
| compression | amplifier | 3 | 10.8 |
| comp | default | 30 (10 samples at each corner) | 9.6 |
| comp | amplifier | 30 | 8.9 |
| gain | default | 13 (3 corners and 10 samples at tt) | 6.7 |
| gain | amplifier | 13 | 6.0 |
| model | default | 3 | 4.1 |
| model | amplifier | 3 | 4.3 |
| logic | | 1 | 4.7 |
| flow | | 1 | 3.5 |
| trimdac | default | 33 | 1.1 |
| ifamp | | 6 | 0.5 |
| select, startup, noise, bias | both | 21 | 0.4 |
| all benches | | | 130.2 |

The five faults of hamix took 249 s of wall time more, and the drawn core's configuration, the unit tests and the build the rest. A cal run costs about 1.5 minutes here, against about 3.9 minutes in the CI run of release 1. Run alone at tt it went from 93 s to 63 s when its step was coarsened to 60 ps, where no figure moved by more than 0.01 dB or 0.15 mV.

## Use

Two commands set up and run everything on a fresh machine of the project's kind:

```
make sim     # the typical conversion-gain transient on the schematic, figures printed at the end
make test    # unit tests of the measurements, then signoff run on every configuration
```

`make` installs the Python packages that the measurements import (numpy, pytest) and the plotting package (matplotlib, in `$PYTHON_EXE`), builds the co-simulation library from the SystemVerilog with `ngspice vlnggen`, and draws the core's GDS with layout/hamix_core.py. The machine must already hold ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, the SKY130A PDK under `$PDK_ROOT`, OpenROAD, Yosys, the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), and `signoff`. `make sim` runs the gain bench in plain ngspice on the schematic of every block and leaves out the LO rejection, which a run without mismatch cannot give; signoff runs the same bench on the extracted core.

Longer runs stay outside CI and their records are committed:

| command | what it runs | record |
|---|---|---|
| `make mismatch` | the cal bench over 40 fixed-seed mismatch samples at tt and 20 at each of slow_cold and fast_hot, in both modes | doc/mismatch.rst, doc/mismatch_records.rst |
| `make crossings` | every block bench, the amplifier's among them, and the compression bench in both modes at five crossings of process, supply, temperature and passives | doc/crossings.rst |
| `make model-calibration` | hamix_cal on the real-number model over 1,000 mixer and comparator offsets drawn with a fixed seed | doc/records/model_calibration.csv, summarised in doc/logic.rst |
| `make gds` | the core's layout, build/gds/hamix_core.gds | |
| `make plots` | the gain, compression and cal benches at tt, then doc/plots.py, which draws the datasheet's curves from them, the committed records and the GDS | doc/*.png |
| `make flow` | hamix_cal through the stock OpenROAD flow into build/flow, the script that the flow bench runs | doc/flow.rst |
| `make model-compression` | the model bench's block simulations at tt (bench model_blocks in model/hamix_records.toml, outside CI), then the model from 0.1 to 300 mV at the gates | doc/records/model_compression.csv, doc/records/model_compression_point.csv |
| `make model-temperature` | the model bench, the model beside the transistors, at nine temperatures from -40 to 85 C at tt | doc/records/model_temperature.csv |
| `make model-intermodulation` | two tones 1 MHz apart on the model over level, and on the transistors at one level | doc/records/model_intermodulation.csv, doc/records/model_intermodulation_point.csv |
| `make model-parameters` | the model bench at tt, slow_cold and fast_hot, whose parameters the logic bench and the model calibration record read | doc/records/model_parameters.csv |
| `make comparator-thresholds` | the comparator bench over 10 fixed-seed mismatch samples at tt, slow_cold and fast_hot, whose thresholds the logic bench and the model calibration record draw from | doc/records/comparator_thresholds.csv |

## Sign-off

The project's sign-off is the `signoff` command, a tool that the project needs and does not contain. It judges the benches against the locked limits, committed copies of the specification's limits: signoff/hamix.limits.toml for the whole mixer (configuration signoff/hamix.toml, kind models) and signoff/hamix_core.limits.toml for the drawn core (configuration signoff/hamix_core.toml, kind analog, with DRC, LVS and the core bench on the extraction). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. That list holds every row not yet met and every part of the specification not built yet.

In the CI run named under Results both configurations end SIGNOFF PASS. hamix_core has zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, core_cg met on the extraction at the three corners, and its layout fault (one quad gate finger on the LOGN line) caught by LVS. hamix meets every binding row and every project row in both modes, and its five planted faults are caught: the LON coupling capacitor on the LOGP line (a circuit slip, caught by cg_typical), the bias reference device drawn twice as wide (a circuit slip that halves the tails, caught by model_cg), the transconductor's factor of 2 dropped in the model alone (caught by model_cg_error), the calibration mean rounded down (a logic slip, caught by logic_failures) and the comparator's select decode inverted (a circuit slip in the amplifier mode's parts, caught by select_errors). The two LO rejection stretch rows are printed as missed, and signoff/pending lists them with the blocks that are not drawn yet and the second band, which is not built yet.

## Design

| block | file | contents |
|---|---|---|
| hamix_bias | spice/hamix_bias.sp | low-voltage cascode mirror from IREF to the tail gate VBN, replica columns for VRFCM and VLOCM, 1 pF MIM decoupling of VRFCM, PMOS unit reference for VBP and VBPC |
| hamix_core | spice/hamix_core.sp, layout/hamix_core.py | nfet_01v8 pair (W 40 um, L 0.5 um) on two long-channel tail sinks of 8 um fingers, 3.0 kOhm res_high_po degeneration (W 1.41 um) between the sources, nfet_01v8_lvt quad (W 10 um, L 0.6 um), 40 kOhm res_high_po loads in six 2.85 um segments each, dummies |
| hamix_lonet | spice/hamix_lonet.sp | 1 pF MIM coupling capacitors, 100 kOhm bias resistors from VLOCM, 2 pF MIM decoupling of VLOCM |
| hamix_trimdac | spice/hamix_trimdac.sp | six binary-weighted cascoded PMOS sources of 19.8 nA units, each steered to IFP or IFN by its bit through its own inverters |
| hamix_comp | spice/hamix_comp.sp | input select of eight pfet_01v8_lvt gates, four on IFP/IFN (W 4 um, L 0.35 um) and four on IFAP/IFAN (W 4 um, L 0.8 um), decoded from SWAP and IFA_EN by NAND gates, NMOS-input StrongARM latch with a weak tail, NAND SR latch cleared by RST_N, output inverter |
| hamix_ifamp | spice/hamix_ifamp.sp | nfet_01v8 pair (W 30 um, L 0.5 um) on two tail sinks copied from the core's tail finger on VBN, switched in their drains by IFA_EN, 2.5 kOhm res_high_po degeneration, 29 kOhm res_high_po loads, dummies |
| hamix_cal | rtl/hamix_cal.sv | enable and mode synchronisers, two six-bit SAR passes, mean code rounded half up, CAL_SAT, CAL_DONE cleared on a mode change, the kit's latch clock gate for the comparator clock |
| hamix | spice/hamix.sp | the top level, instances only, with the logic in d_cosim |
| hamix_model | model/hamix_model.sv | real-number model of the mixer for Icarus, its parameters from block simulations at the corner |

The datasheet is doc/datasheet.rst. The IF amplifier, the comparator, the trim DAC, the model, the logic bench and the logic's flow have reference pages of their own, doc/ifamp.rst, doc/comparator.rst, doc/trimdac.rst, doc/model.rst, doc/logic.rst and doc/flow.rst. The architecture reviews and their fixes are in doc/design_review.rst. Each design failure met on the way has a short note with its cause and fix in doc/notes/.

### Conversion gain

The two transconductor sources each sit on their own sink of half the core current, and Rdeg joins them, so it carries no DC current. The pair's source follows the gate with the body held at VSS, so the body transconductance gmb degenerates the pair together with Rdeg. The differential transconductance and the conversion gain with a switching quad are

    Gm = gm / (1 + (gm + gmb) Rdeg / 2)
    CG = (2 / pi) Gm RL L

where L gathers the losses that the equation leaves out: the IF pole of RL against the 0.5 pF load, the amplifier's input and the node's own capacitance (about 0.3 dB at 2 MHz), the RF current that the quad source nodes shunt at 433.92 MHz, and the finite slope of the sinusoidal LO. The terms below were read from the operating point of the noise bench's circuit on the schematic at each corner (a scratch copy of that deck with the device parameters printed, not committed), and CG is the gain bench on the extracted core.

| term | tt | slow_cold | fast_hot |
|---|---|---|---|
| gm of one pair device | 0.329 mS | 0.375 mS | 0.292 mS |
| gmb of one pair device | 0.065 mS | 0.073 mS | 0.059 mS |
| Rdeg | 3.00 kOhm | 3.39 kOhm | 2.58 kOhm |
| RL | 40.0 kOhm | 45.4 kOhm | 34.2 kOhm |
| (gm + gmb) Rdeg / 2 | 0.59 | 0.76 | 0.45 |
| Gm | 0.207 mS | 0.213 mS | 0.201 mS |
| (2 / pi) Gm RL | 14.4 dB | 15.8 dB | 12.8 dB |
| CG, gain bench in the default mode | 12.50 dB | 13.66 dB | 11.17 dB |
| L | -1.94 dB | -2.13 dB | -1.65 dB |

Gm follows gm with a sensitivity of 1 / (1 + (gm + gmb) Rdeg / 2), 0.57 to 0.69 over the corners, so the gain follows the pair's gm at about two-thirds of its full sensitivity. The corners move gm by -11% to +14% and both resistors together by -14% to +13%. Gm itself moves by only 3%, so the gain spread of about 2.5 dB comes mostly from RL. A larger Rdeg would cut the gm sensitivity further, but the same gain would then need a larger RL, and the load drop of 0.57 V already takes the headroom budget. This trade is kept.

### IF amplifier

hamix_ifamp uses the core's technique without the quad: an nfet_01v8 pair in weak inversion at 7 uA a side, each source on a tail sink copied from the core's tail finger on VBN, a 2.5 kOhm res_high_po Rdeg2 between the sources and 29 kOhm res_high_po loads RL2. Its gain is

    A = gm RL2 / (1 + (gm + gmb) Rdeg2 / 2)

about 3.6 (11.2 dB) at 2 MHz at tt into 0.5 pF, with (gm + gmb) Rdeg2 / 2 near 0.25, so it follows the pair's gm at about four-fifths of its full sensitivity and the loads over the corners. It is DC-coupled to IFP/IFN, has no feedback or common-mode loop, and sits 0.21 V below VDD at its outputs. IFA_EN opens switches in the tails' drains, so the tail gates stay on VBN in both modes and a mode change barely moves the core's tails. RL2 against the 0.5 pF of the baseband sets the output time constant, at most 18.6 ns at slow_cold, within the 22 ns that lets a 64-code trim step settle to 1% before each decision. doc/ifamp.rst gives the sizes and the bench.

### Layout

layout/hamix_core.py draws the core with klayout.db from the kit's layers into a cell of 50.8 um by 103.1 um inside a VSS substrate ring. From the bottom, the tails sit in three islands of 8 um fingers (dummy and xtp, two of xtn, xtp and dummy), so both share a centroid. Rdeg lies on the centre line between the tail sources. The pair is interdigitated as dummy, A, B, B, A, dummy, each island with two 10 um fingers around a shared drain. The quad is one diffusion in the order qpp qpn qnp qnn qnn qnp qpn qpp with a dummy island at each end, so each output's two devices share a centroid. Every quad gate is contacted on the north side, where the two LO tracks run alone under a VSS shield and span all eight gates, and every quad source and drain on the south side, where the tracks run IFN, quadp, quadn and IFP. The loads are fourteen res_high_po segments of 2.85 um, a dummy at each end and the twelve of IFP and IFN interleaved as B A B A B A A B A B A B, with VDD on metal 3 across the top. Tap strips either side of the centre line keep every device within 7 um of a tap. Every port and the inner nets quadp, quadn, tailp and tailn are labelled on metal.

![layout of the core](doc/layout.png)

## Ports

| port | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| IREF | in | 2 uA into the pin | bench reference current |
| RFP, RFN | in | VRFCM + signal | transconductor gates, from the balun secondary |
| VRFCM | out | about 0.87 V at tt | RF common mode for the balun centre tap, decoupled on chip by 1 pF |
| LOP, LON | in | 400 mV peak differential | LO through 50 ohm per side, coupled on chip |
| IFP, IFN | out | about VDD - 0.58 V | mixer IF outputs, 0.5 pF each in the default mode; in the amplifier mode the amplifier's input and wiring only |
| IFAP, IFAN | out | about VDD - 0.21 V with the amplifier on, VDD off | amplifier outputs, 0.5 pF each in the amplifier mode |
| IFA_EN | in | CMOS | high for the IF amplifier mode: the amplifier runs and the comparator compares IFAP with IFAN |
| CLK | in | CMOS | calibration clock, 3.2 to 4 MHz with each phase at least 125 ns |
| RST_N | in | CMOS | asynchronous reset, active low, which sets the code to mid-scale and the other outputs low and clears the comparator's latch |
| CAL_EN | in | CMOS | level whose rising edge starts a calibration |
| CAL_DONE | out | CMOS | calibration finished in the present mode and code held, falls two or three CLK periods after CAL_EN falls or IFA_EN changes |
| CAL_SAT | out | CMOS | a pass ended at code 0, 62 or 63 |
| TRIM5 to TRIM0 | out | CMOS | trim code, for test |

## Calibration

CAL_EN is a level. It may rise only once the LO runs and the RF input is quiet, because a static quad has another offset and a received carrier would be trimmed in as offset, and no sooner than 20 us after the supply and IREF are up, when the DAC reference and, with IFA_EN high, the amplifier have settled (13.2 to 14.8 us over the corners from a 1 us ramp). It stays high until CAL_DONE rises. CAL_DONE falls two or three clock periods after CAL_EN falls, while the code is held, and the controller must see CAL_DONE low before it raises CAL_EN again.

| CLK rising edge after CAL_EN | action |
|---|---|
| 1, 2 | two-flop synchroniser, with the comparator clock started after edge 2, one cycle before the first sampled decision |
| 3 | pass A starts at mid-scale |
| 4 to 9 | pass A decisions, MSB first, and at edge 9 SWAP is set and the code returns to mid-scale |
| 10 to 15 | pass B decisions, each inverted, and at edge 15 the mean code, rounded half up, is loaded and the comparator clock stops |
| 16 | CAL_DONE rises, one period after the last code step |

In the amplifier mode the comparator compares IFAP with IFAN, so the calibration nulls the offset at the amplifier's outputs, and the offset after trim is judged there and referred to IFP/IFN. The cal bench measures the amplifier's DC gain in the same run: the change of IFAP - IFAN over the change of IFP - IFN between the settled ends of the search's first two code windows, mid-scale and then a quarter or three quarters of the span, 16 codes or about 25 mV apart at IFP/IFN, each averaged over the 40 ns before the next code step. The offset at IFAP/IFAN after calibration divided by that gain is the figure of offset_after_trim_amplifier. IFA_EN reaches the logic through its own synchroniser, and a change of it clears CAL_DONE, because the code of the other mode is stale. The controller calibrates again after every mode change: it waits for the amplifier to settle (at most 1 us from IFA_EN), drops CAL_EN once CAL_DONE is low, and raises it again. In the amplifier mode it stops CLK after CAL_DONE, so that the logic's clock stays out of the 90 uW.

If CAL_EN falls before CAL_DONE, the search still runs to its end and loads its code, and CAL_DONE rises only if the logic still sampled CAL_EN high two edges before the end. CLK may stop after CAL_DONE. The code is held in flops that need no clock, and the comparator clock is already gated off. CAL_DONE then stays high until the clock runs again and the synchroniser sees CAL_EN low, so a new calibration needs the clock. The power figure covers the transistors only. The logic is co-simulated and draws no supply current in ngspice. The OpenROAD flow gives its own power at tt as 8.42 uW with CLK left running at 4 MHz after calibration and 0.8 nW of leakage with CLK stopped; the leakage is 2.2 uW with the kit's hottest Liberty (ff, 100 C, 1.95 V), and doc/flow.rst gives every corner.

## Benches

| bench | deck | what it runs | figures |
|---|---|---|---|
| gain | benches/gain.sp | whole circuit, code held at mid-scale, 1 mV peak differential at the gates, 1.5 us transient with the LO switching, tones fitted over the last 1 us by benches/tone.py; IFP - IFN in the default mode, IFAP - IFAN in the amplifier mode | cg_db, lo_rejection_db, gate_mv, if_mv, trim_code, trim_code_changes, if_dc_mv, if_common_v, vrfcm_ripple_mv |
| compression | benches/compression.sp | the gain transient at 1, 30, 60, 100, 150 and 220 mV at the gates, and at 10 and 20 mV too in the amplifier mode, each level after a reset at code 32 | ip1db_mv, cg_small_db, quad_vds_min_mv, pair_vds_min_mv, and in the amplifier mode ip1db_cascade_mv and cg_cascade_small_db at IFAP/IFAN |
| cal | benches/cal.sp | whole circuit with the logic co-simulated, RF quiet, LO running, CAL_EN at 0.35 us, 4.6 us, 60 ps step | offset_before_mv, offset_after_mv and their signed values at IFP/IFN, cal_time_us, power_uw, trim_code, cal_sat, and in the amplifier mode amplifier_gain, output_offset_after_mv and offset_referred_mv |
| noise | benches/noise.sp | .noise at 2 MHz on the leaf cells with the quad held at the LO peak, at IFP/IFN or, in the amplifier mode, at IFAP/IFAN | vn_dsb_nv, static_gain_db |
| startup | benches/startup.sp | bias, core, LO network, trim DAC and amplifier from a 1 us ramp of the supply and IREF, LO and RF quiet, 40 us; IFA_EN ramps with the supply in the amplifier mode | settle_us, tail_ua, dac_unit_na, amplifier_ua, end_error_pct |
| ifamp | benches/ifamp.sp, benches/ifamp.py | the amplifier with the bias, fed by the core's loads at an input common mode of 0.93 or 1.48 V, 0.5 pF on each output: gain and noise at 2 MHz, a 2 mV step, tones to 140 mV, off current, and the enable from IFA_EN | gain_db, time_constant_ns, ip1db_mv, noise_nv, current_ua, off_current_na, enable_settle_ns, vbn_step_mv, input_offset_mv |
| select | benches/select.sp | the comparator with INP/INN 30 mV high and INAP/INAN 40 mV low, three decisions in each state of IFA_EN and SWAP | select_errors |
| bias | benches/bias.sp | operating point of the bias with the core, DAC and LO network as loads | tail_ua, dac_unit_na, bias_ua, vbn_v, vrfcm_v, vlocm_v, vbp_v, vbpc_v, if_cm_v |
| core | benches/core.sp | core and LO network with the bias block, balun and LO, 1.5 us transient, probing nothing inside the core | cg_db, lo_rejection_db, gate_mv, if_mv |
| comp | benches/comp.sp | the comparator behind the core's loads and 0.5 pF, or in the amplifier mode behind the amplifier's loads, clocked at 4 MHz, a threshold search in each swap state, then 0.1 mV steps for timing, then the idle current from its selected inputs | offset_swap_low_mv, offset_swap_high_mv, swap_residual_mv, decision_ns, rest_current_na, common_mode_v |
| trimdac | benches/trimdac.sp | bias and trim DAC into the core's loads, all 64 codes | step_mv, span_mv, step_error_lsb, inl_lsb |
| model | benches/model.py, benches/model_blocks.sp, model/hamix_model_gain.sv | command bench: block simulations for the model's parameters, the model's gain in Icarus, and the gain transient beside it | every parameter, cg_db (model), transistor_cg_db, cg_error_db |
| flow | flow/run.sh | hamix_cal through the stock OpenROAD flow on sky130hd, timed after routing at the slow and fast Liberty corners with a 5% derate, once and without the transistor corners | setup_slack_ns, hold_slack_ns, route_violations, cell_area_um2, power_uw, power_calibrated_uw |
| logic | benches/logic/run.py | hamix_cal on the real-number model in Icarus: precharge, short, held and dropped enables, restarts, two calibrations in a row, saturation, a late LO, a stopped clock, and every mixer offset across the span against comparator offsets to 15 mV; a reset test of hamix_cal alone | failures, reset_unknown_outputs |

The transient benches start from the DC operating point at full supply, so that their records are not spent on the bias settling, which the startup bench covers. Every transient bench drives RST_N high at time zero and low from 10 ns to 200 ns, because the co-simulated flops reset only on an edge. The logic's outputs hold their reset values while RST_N is low in any case. benches/board.sp holds the bench balun (Q of 10 in every winding at 433.92 MHz) and the clock driver, which runs from its own supply so that it stays out of the power figure. The tone fit, the compression point, the mismatch records, the model bench's measurements, the model's equations and the logic bench's log reader have their own tests in tests/.
