# orgel-pore

orgel-pore is one nanopore current-readout channel for IHP SG13G2. It holds the pore's trans electrode at mid-rail,
converts a pore current of +-40 nA into 10-bit codes at 20 kS/s, and cancels the pore's baseline current at start-up.
The front end is a chopper-stabilised resistive-feedback TIA whose rhigh feedback resistor is a tapped string, trimmed
at start-up against the baseline DAC's own current. A 6-bit current-steering DAC sinks the baseline at the TIA input, and a
10-bit SAR ADC with a bottom-plate-sampled cap_cmim DAC and a StrongARM comparator converts the TIA output. One
SystemVerilog controller sequences the SAR and runs the calibration.

Every analog block is hand-written SPICE from sg13_lv devices, rhigh and cap_cmim, sized in Python from gm/ID, switch and
delay tables that `sizing/tables.py` generates with ngspice.

```
                 VCM  IBIAS              CLK_CHOP
                  |     |                   |
 pore  IN   +-----+-----+-------------------+-----+
 ---+------>| tia_core: CH1 > OTA1 > CH2 > OTA2   |--- TIA_OUT --+
    |       | Rf taps 6.0..12.0 Mohm (TRIM)  || Cf|              |
    |       +-------------------------------------+              v
    |                                                +------------------------+
    +<--- baseline_dac (6 b, 0.5 nA) <--- CODE[5:0]  | sar_cdac: mux, 10 b    |
                                                     | cap_cmim, bottom plate |
  bias: IBIAS -> OTA and DAC bias                    +-----------+------------+
  chop_clkgen: CLK_CHOP -> non-overlapping phases                | top plate
                                                     +-----------v------------+
  orgel_ctrl (SystemVerilog) <--- COMP --------------| comparator (StrongARM) |
     CLK_SAR, RST_N, MANUAL ... DOUT, DVALID, CAL_*  +------------------------+
```

## Results

Figures from CI's run of ad0de67 on a clean clone unless a row names another run (for every row that CI's run of
867d042 also judged, it printed the same worst, least and greatest figures), as listed in the datasheet
(`doc/datasheet.rst`), which also holds the plots that `make plots` makes from a sign-off output folder. The TIA core is drawn (`layout/tia_core.py`), and every row
that uses it runs on its extraction (capacitance only). The other blocks are schematics with estimated wire loads. The
real-number model (`model/orgel_channel.sv`) takes its parameters from block simulations that its bench makes at the
corner, the SAR's offset among them from transistor conversions (`doc/model_notes.rst`), and the controller's rows
run on the model with a committed typical parameter file.
The margin is the distance of the worst corner to the nearer limit.

| row | limit | typical | slow | fast | margin | run |
|---|---|---|---|---|---|---|
| transimpedance (MOhm) | 5.5 to 9.5 | 7.74 (trim 2) | 8.39 (trim 0) | 7.57 (trim 6) | 1.11 | `tia_gain`, extracted TIA |
| the same, DAC reference 3% low (MOhm) | 5.5 to 9.5 | | | 7.57 (trim 6) | 1.93 | `tia_gain --at dacref_low=0.03`, extracted TIA |
| input noise, 10 Hz to 2 kHz (pArms) | at most 4 | 3.15 | 3.22 | 3.38 | 0.62 | `tia_noise`, extracted TIA, .noise estimate of the unchopped circuit |
| CH1 switching term (pArms), beside the noise | recorded | 1.11 | 1.06 | 1.19 | | `tia_noise`, extracted TIA, from the measured Cx |
| noise at DAC code 30 (pArms) | recorded, aim 5 | 6.72 | 7.07 | 6.46 | | `tia_noise`, extracted TIA |
| phase margin (deg), worst of 8 cases | at least 55 | 80.3 | 98.1 | 57.8 | 2.8 | `tia_loop`, extracted TIA |
| DAC reference loop phase margin (deg), worse of codes 0 and 63 | at least 55 | 67.3 | 61.1 | 81.2 | 6.1 | `dac_loop`, schematic DAC |
| offset (uV), 20 mismatch samples | within +-200 | -124.2 to 167.9 (mean 8.6) | | fails: -673.2 to 44.9, ten of 20 outside; on the schematic -345.8 to 107.5, six outside (outside CI) | -473.2, fails at fast | `tia_offset`, extracted TIA with merged fingers; fast from CI's run of 0ce97ca |
| ADC code error (LSB), 20 samples | within +-2 | 0.20 (no mismatch) | 0.20 to 1.20 | | 0.8 | `adc_dc`, schematic |
| the same at ss, 0 C and 1.32 V (LSB) | within +-2 | | 0.20 (no mismatch) | | 1.8 | `adc_dc --at vdd=1.32`, schematic |
| residual baseline (nA) | within +-0.5 | -0.10 | | | 0.40 | `channel`, extracted TIA, judged at typical (fast read 0, not a row) |
| residual baseline, 0 to 15 nA, offset and carry step at 3 sigma (nA) | within +-0.5 | 0.276 | 0.352 | 0.410 | 0.090 | `model`, model, `signoff sim` of 6b3795c |
| model against transistors, ZERO and DC transfer at -40, 0 and +40 nA (LSB) | within +-2 | -1 | 0 | -1 | 1 | `model`, model against the extracted TIA converted by the schematic SAR, `signoff sim` of 6b3795c |
| SNDR, 200 Hz at -1 dBFS (dB), stretch | at least 55 | 56.56 | 52.02 | 56.28 | -2.98 | `model_sndr`, model, noise from .noise, `signoff sim` of 6b3795c |
| gain from codes (MOhm) | 5.5 to 9.5 | 7.74 | not measured | 7.57 | | `channel`, extracted TIA; the slow run stops with "timestep too small" at 661.05 us, 51 ns into a comparator decision (`signoff/pending`) |
| power (uW) | at most 120 | 16.8 | | | 103.2 | `channel`, typical, extracted TIA: analog share 4.90 plus the controller's Liberty estimate of 11.9 from the run's own port activity |
| controller testbench failures, 1362 checks | 0 | 0 | | | 0 | `logic`, model with typical parameters and Rf and DAC variants |
| controller unknown outputs after reset | 0 | 0 | | | 0 | `logic`, Icarus, every input X during reset |
| controller routing violations | 0 | 0 | | | 0 | `flow`, routed controller |
| controller setup slack (ns), slow and fast Liberty, 5% derate | at least 0 | | 292.63 | 296.93 | 292.63 | `flow`, routed and extracted, CI's run of 867d042 |
| controller hold slack (ns), the same | at least 0 | | 0.301 | 0.127 | 0.127 | `flow`, routed and extracted, CI's run of 867d042 |
| controller power (uW), typical Liberty | recorded | 14.2 | | | | `flow`, routed and extracted, own Icarus activity |

The controller's self-checking testbench runs it inside the real-number model in Icarus, with a reset test that makes
every input unknown during reset (`doc/logic_bench.rst`). A pore blockade over both zero readings of the gain step
loads a wrong trim with CAL_FAIL low, and stays a listed miss of that testbench.

The controller is taken through the kit's stock OpenROAD flow by `flow/run_flow.py` (`doc/controller_flow.rst`). Its
slacks come from OpenSTA on the routed block at the slow and fast Liberty corners, not from the analog corners. The
channel's `power_uw` adds the controller's share, replayed from the channel's own port activity on a Yosys netlist
without wires or clock tree, to the analog share. The flow's `make lvs` fails as installed, so the controller has no
LVS.

The chopper phases no longer couple unequally into the OTA's inputs: a guard track and cleared trunks removed the
+89 uV that the first drawing added (`doc/layout_notes.rst`). The channel's rows simulate Magic's extraction with each
transistor's parallel fingers merged into one instance (`layout/merge_fingers.py`), which is exact for nominal runs
and overstates the width mismatch of narrow fingers. On Magic's own netlist a copy read -39.1 to 125.2 uV (mean
45.7 uV). The schematic figures before the drawing, the slow and fast offset samples (run outside CI) and the operating points of every TIA
device (`make op-points`) are in `doc/frontend_notes.rst`. The crossings of the specification's ranges (ss cold at
1.32 V, ff hot at 1.08 V, passives against transistors) are in `doc/crossings.rst` (`make crossings`). Every unmet or
unbuilt row is listed with its reason in `signoff/pending`.

The drawn TIA core passes its own configuration, `signoff/tia_core.toml`: DRC in the kit's KLayout deck, LVS (89
devices), and the transimpedance row on the extraction, with a planted layout fault caught by LVS. `make layout`
draws it into `build/gds/tia_core.gds` and checks it with `layout/rule_check.py`, which measures the latch-up tie
distance and the wide-line spacing rules.

![TIA core layout](doc/tia_core_layout.png)

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog, Verilator, Yosys, OpenSTA, the stock OpenROAD flow under
`$FLOW_HOME`, the SG13G2 kit under `$PDK_ROOT`, and the sign-off tool
`signoff`, which judges every figure against the specification's locked limits. Only a run that ends in SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make channel      # builds the controller and runs the whole-channel bench at the typical corner
make test         # installs the Python requirements, builds, and runs the tests (python3 -m pytest -q tests)
```

`make bench NAME=tia_loop CORNER=slow` runs one bench at one corner (`make bench NAME=flow` routes the controller, about
10 CPU-minutes on two threads), `make offset-corners` runs the offset samples at
slow and fast outside CI, `make model-temperature` runs the model calibrated at one temperature and read 25 K and 50 K
away, `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs what it needs, builds, runs the tests and
the sign-off, prints `signoff/pending` and the processor time of every bench run with their sum (the budget is
200 CPU-minutes in all and 60 minutes a run).

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IN | analog | trans electrode of the pore, the TIA summing node, held at VCM |
| VCM | reference | VDD/2, the TIA reference and the comparator reference |
| VREFP, VREFN | reference | VCM + 0.4 V and VCM - 0.4 V, the ADC span |
| IBIAS | reference | 1 uA sunk into the channel |
| CLK_SAR | digital in | 1 MHz SAR clock, 50 cycles a conversion |
| CLK_CHOP | digital in | 100 kHz chopper clock, CLK_SAR divided by 10; it must change on CLK_SAR rising edges, and the controller samples it on falling edges |
| RST_N | digital in | asynchronous reset; its release starts the calibration. Calibrate again after any cooling of 25 K: rhigh moves by -2300 ppm/K, and the largest trimmed Rf (8.57 Mohm, 8.83 with the DAC's 3% scale error) reaches 9.5 Mohm after 42 K (30 K) of cooling from 70 C |
| MANUAL, TRIM_IN[2:0], CODE_IN[5:0] | digital in | manual mode, sampled at reset release: the zero conversion runs, then TRIM and CODE follow the pins |
| DOUT[9:0], DVALID | digital out | conversion result and its one-cycle strobe, for every conversion |
| ZERO[9:0] | digital out | code of the conversion of VCM, the zero-current code |
| TRIM[2:0], CODE[5:0] | digital out | trim and baseline code in use |
| CAL_DONE, CAL_FAIL | digital out | calibration finished; calibration failed (baseline outside the DAC range, a rail code, a gain outside the trim range, or a pore event in three gain steps) |

Pore current flowing into IN lowers TIA_OUT, so DOUT falls as the pore current rises. The DAC sinks current from IN.
After CAL_FAIL the channel still converts with the TRIM and CODE that it had, so the host sees data.

### Calibration

After RST_N rises the controller waits 12 frames, for the baseline DAC's reference to start up, and converts VCM four times; ZERO is the rounded mean. The gain step at
TRIM 0 converts with the DAC at 0, 32 (16 nA), 0 and 32, each after 4 frames of settling. Both zero readings and both code-32
readings must agree within 2 codes, or the step repeats (three tries, then CAL_FAIL). TRIM is the smallest code whose Rf,
Rseg x (7 + TRIM), is at least 7.5 Mohm. If none is, TRIM 7 is kept while it gives at least 5.5 Mohm, and CAL_FAIL is raised
below that.

CODE then rises from 0, with 2 frames of settling after each step, until ZERO - DOUT is at most 3/5 of one DAC step as the gain
step measured it. A reading within 2 codes of that window is decided on the mean of four conversions. The waits, the number
of zero conversions, the window and the gain target are parameters of `rtl/orgel_ctrl.sv`.

| parameter | value | meaning |
|---|---|---|
| SETTLE_FRAMES | 12 | frames after reset release before the first conversion; with 12, the baseline DAC's reference has settled when the gain step first reads code 32 |
| ZERO_CONVERSIONS | 4 | conversions of VCM averaged into ZERO |
| WAIT_FRAMES | 4 | settling after each CODE change of the gain step and after the TRIM load |
| STEP_WAIT_FRAMES | 2 | settling after each CODE step of the baseline search |
| GAIN_TOLERANCE | 2 | codes by which the two zero readings, and the two code-32 readings, may differ |
| GAIN_TRIES | 3 | gain steps before CAL_FAIL |
| GAIN_TARGET | 1076 | gain x (7 + TRIM) for Rf of 7.5 Mohm, gain in codes for 16 nA at TRIM 0 |
| GAIN_FLOOR | 789 | gain x 14 for Rf of 5.5 Mohm at TRIM 7 |
| WINDOW_NUM / WINDOW_DEN | 3 / 5 | baseline window as a share of one DAC step |
| CONFIRM_BAND | 2 | codes each side of the window decided on a mean |
| CONFIRM_CONVERSIONS | 4 | conversions in that mean |
| NEGATIVE_LIMIT | 8 | codes above ZERO at CODE 0 that raise CAL_FAIL |

### Conversion frame

A frame is 50 CLK_SAR cycles and starts on a CLK_CHOP rising edge, so every sample falls at the same chopper phase.
Cycle k is k us after that edge.

| k | event |
|---|---|
| 0 to 37 | bottom plates track the input, top plate on VCM |
| 37.5 (falling edge) | top plate opens, half-way through the chopper half period |
| 38 | bottom plates leave the input, MSB trial |
| 38.5 to 47.5 | comparator decides on each falling edge, bits set on each rising edge |
| 48 | DOUT and DVALID, then CODE, TRIM and the input mux may change |
| 49 | tracking restarts |

## Layout of the repository

| folder | content |
|---|---|
| `analog/` | one subcircuit a file; `afe.spice` is the parent with the kit buffers, included by the decks |
| `benches/` | ngspice decks, one for each bench of `signoff/orgel_pore.toml`, their measurement scripts, and the controller's testbenches around the model |
| `rtl/` | the controller and its d_cosim wrapper |
| `flow/` | the controller's stock-flow settings, constraints, flow script and activity testbench |
| `model/` | the real-number model of the channel and its Icarus testbenches |
| `sizing/` | table generator and the sizing scripts of the blocks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the TIA core's layout script and the project's own rule check |
| `tests/` | pytest tests, the controller's testbench, planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and their script, design review, design notes, front-end, ADC, layout, crossings, controller flow and controller testbench notes |
