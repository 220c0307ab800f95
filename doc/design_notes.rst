Design notes
============

Each design failure met while building the channel is kept here with its cause and fix.

Controller and simulation
-------------------------

- **Outputs above bit 31 never moved in d_cosim.** The Icarus shim of ngspice's d_cosim packs each Verilog port into one
  32-bit VPI word, so bits 32 to 52 of a single 53-bit output port were lost, and when they did change ngspice looped
  without end. The wrapper now splits the output vector into two ports. The SPICE node list is unchanged, because nodes are
  listed port by port from the highest bit down. ``tests/cases/cosim_smoke.sp`` checks every bit group.
- **The whole-channel transient took about 150 time points per microsecond.** The comparator was clocked by the inverted
  CLK_SAR in every cycle, so it regenerated 50 times a frame although only 10 decisions are read, and it did so in the
  wait frames of the calibration too. At about 3 ms of device evaluation per Newton iteration this put a 2.3 ms run near
  two hours. The comparator clock is now gated in the parent by a kit
  NOR gate of CLK_SAR and TRACK, so the comparator decides only in the eleven half cycles that the bottom plates are off the
  input (the last decision is not read).
