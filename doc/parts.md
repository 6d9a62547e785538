# Parts not built yet: rules they must meet

Rules that the plan (architecture, sections 2-3) leaves out and that a part
must meet when it lands. Each comes from a case of the second review of the
plan (`doc/design_review.rst`, S1 and S2); its part's row in `signoff/pending`
names it until the part and its bench exist.

## lpf3_bias: the tuning DAC (S1)

- The number of bits and the largest allowed step of f3db between adjacent
  codes are written in the datasheet and in `specs/lpf3.toml`; the sizer
  treats the step as a constraint, so area alone cannot choose a 1-bit DAC.
  A user must be able to set any cut-off between the two tune ends within
  that step.
- A bench runs `ac` on `lpf3` with its real bias (not the ideal bias of
  `lpf3_core`) at every code and every corner, and requires f3db to rise
  with the code at every step (no step falls, none exceeds the stated
  largest step), and the gain and attenuation rows to hold at every code.
  A DAC with two weight lines swapped (code 3 above code 4) must fail it:
  that swap is kept as a planted case for the bench.

## lpf3_core and lpf3: output DC current (S2)

- The `ac` bench prints the DC current carried by each output-holding
  source (`iout_dc_ua` for the common-mode value, as `int_cm` already does
  for `integ`), and a binding row of the project's own configuration limits
  its common-mode value to a stated small fraction of integ3's output-copy
  bias, at both tune ends and every corner. Missing or mis-scaled output
  replicas then fail a row instead of lowering power and area.
