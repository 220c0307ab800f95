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

RESULTS_TABLE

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
