# Design notes

Each failure met while designing, with its cause and its fix. Figures name the run that made them.

## Benches and logic

- **The SAR could not run a second analysis.** Cause: the filter bench runs .op, .ac and .noise
  after its transient in one deck (R6), and Icarus's libvvp, loaded by d_cosim as `ivlng`, can run
  once per process: the second analysis printed "This VVP simulation has already run and can not
  be reused" and d_cosim's port-count mismatch, which voids the run. Fix: d_cosim loads the SAR as
  Verilator's library built by ngspice's `vlnggen` script (`make`, build/sar_cosim.so), which
  re-instantiates for every analysis; seen in a stand-in run of the filter deck (code_op equal to
  code, no error in the log).
- **A `.if` in the filter deck broke the kit's models.** Cause: with any `.if ... .endif` block in
  the deck, ngspice 45 reports undefined parameters (rrdl, cp1f, ...) inside sky130's model files.
  Fix: no conditional netlist; the .op/.ac/.noise pass is the same circuit reloaded by `alterparam`
  and `reset` with ovr_en high and ovr_code at the frozen code.
- **d_cosim bit order.** A vector in an `A` instance connects its first node to the module port's
  MSB (found with a stand-in comparator in a plain ngspice deck); the deck lists the nodes so.
