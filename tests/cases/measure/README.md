# Measurement test inputs

Most inputs of the measurement tests are written by the tests themselves into a scratch folder at run time. The files here are the exception, because they must come from ngspice itself.

| File | Made by |
|------|---------|
| rc_step_single.dat | ngspice-45, `ngspice -b rc_step.sp`, with wr_singlescale |
| rc_step_pairs.dat | ngspice-45, `ngspice -b rc_step.sp`, in scale and value pairs |

The deck is a 1 kOhm and 1 pF low-pass driven by a 1 V step at 1 ns, so V(OUT) reaches 1 - 1/e of the step one time constant later. Rerun the deck in this folder to refresh both files.
