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

PORTS_TABLE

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
