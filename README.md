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
    |       | Rf taps 6.0..11.25 Mohm (TRIM) || Cf|              |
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

Figures from `signoff run signoff/orgel_pore.toml` (the CI job), on the schematic netlists with estimated wire loads.
No block is drawn yet, so no figure comes from an extracted layout, and the model is not built.

| row | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| transimpedance (MOhm) | 5.5 to 9.5 | 7.53 (trim 2) | 8.39 (trim 0) | 7.64 (trim 7) | `tia_gain`, schematic |
| input noise, 10 Hz to 2 kHz (pArms) | at most 4 | 3.20 | 3.21 | 3.36 | `tia_noise`, schematic, .noise estimate of the unchopped circuit |
| CH1 switching term (pArms), beside the noise | recorded | 1.06 | 1.01 | 1.13 | `tia_noise`, schematic, from the operating point's Cx |
| noise at DAC code 30 (pArms) | recorded | 8.80 | 9.11 | 8.47 | `tia_noise`, schematic |
| phase margin (deg), worst of 8 cases | at least 55 | 84.0 | 102.5 | 61.5 | `tia_loop`, schematic |
| offset (uV), 20 mismatch samples | within +-200 | 2.7 to 176.6 | | | `tia_offset`, schematic, typical corner |
| ADC code error (LSB), 20 samples | within +-2 | | not measured | | `adc_dc`: the transient stops at 174 us |
| residual baseline (nA) | within +-0.5 | not met | | | `channel`: the transient stops at 1.06 ms (typical) |
| gain from codes (MOhm) | 5.5 to 9.5 | not met | not met | not run to the end | `channel`: stops at 1.06 ms (typical) and 303 us (slow) |
| power (uW) | at most 120 | not met | | | `channel`; the controller's share is not measured yet |

Every unmet or unbuilt row is listed with its reason in `signoff/pending`. The rows of the model, the logic bench and
the controller's flow are not built yet. The whole-channel run is described in `doc/design_notes.rst`.

## Set-up

The project needs the machine's ngspice 45, Icarus Verilog, the SG13G2 kit under `$PDK_ROOT`, and the sign-off tool
`signoff`, which judges every figure against the specification's locked limits. Only a run that ends in SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make channel      # builds the controller and runs the whole-channel bench at the typical corner
make test         # builds the controller and runs the tests (python3 -m pytest -q tests)
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs what it needs, builds, runs the tests and
the sign-off, prints `signoff/pending` and each bench's run time.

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
| RST_N | digital in | asynchronous reset; its release starts the calibration. Calibrate again after any temperature change of 25 K, because rhigh moves by 6% over 25 K and the trimmed Rf can leave 5.5 to 9.5 Mohm |
| MANUAL, TRIM_IN[2:0], CODE_IN[5:0] | digital in | manual mode, sampled at reset release: the zero conversion runs, then TRIM and CODE follow the pins |
| DOUT[9:0], DVALID | digital out | conversion result and its one-cycle strobe, for every conversion |
| ZERO[9:0] | digital out | code of the conversion of VCM, the zero-current code |
| TRIM[2:0], CODE[5:0] | digital out | trim and baseline code in use |
| CAL_DONE, CAL_FAIL | digital out | calibration finished; calibration failed (baseline outside the DAC range, a rail code, a gain outside the trim range, or a pore event in three gain steps) |

Pore current flowing into IN lowers TIA_OUT, so DOUT falls as the pore current rises. The DAC sinks current from IN.
After CAL_FAIL the channel still converts with the TRIM and CODE that it had, so the host sees data.

### Calibration

After RST_N rises the controller waits 4 frames, converts VCM into ZERO, and measures the gain at TRIM 0 from the codes
with the DAC at 0 and at 32 (16 nA). It converts at DAC 0 once more after code 32 and repeats the step (three tries) when
the two zero readings differ by more than 2 codes. TRIM is the smallest code whose Rf is at least 7.5 Mohm. CODE then rises
from 0 until ZERO - DOUT is at most 3 codes. Every change of CODE or TRIM is followed by 4 frames of settling (2 in the
baseline search) before the next conversion. The waits, the window and the gain target are parameters of `rtl/orgel_ctrl.sv`.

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
| `benches/` | ngspice decks, one for each bench of `signoff/orgel_pore.toml`, and their measurement scripts |
| `rtl/` | the controller and its d_cosim wrapper |
| `sizing/` | table generator and the sizing scripts of the blocks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the controller's testbench, planted faults in `tests/faults/` |
| `doc/` | design review, design notes |
