# Models of the filter

The sizer predicts the filter from two layers of models. `batlad/models.py`
holds the integrator (doc/integ.md) and the bias reference;
`batlad/filtermodel.py` holds the filter, built on the ladder's leapfrog
graph (`batlad/ladder.py`) with every device figure passed in as a number.

## Filter response

Each integrator is 1 / (s tau + 1/A0) / (1 + s / wp). The lossy ends keep
their unit loss in the graph, so a finite A0 adds 1/A0 on top of it. The
figures are read as the ac bench reads them: gain at 10 kHz, f3db at the
highest crossing 3.01 dB under it, attenuation at 3 x f3db. The -3 dB
search steps at 50 points a decade before it refines. An unstable filter
(a pole in the right half-plane, checked on the graph's polynomial) is
refused rather than read.

## Common-mode loop

In common mode the crossed wires do not negate, so every coupling of the
graph is +1 and each integrator's loss is its main and feedback units,
2k in the middle and 2k - 1 at the lossy ends. The loop has an operating
point only while every leading minor of its DC matrix is positive; at
k = 1 the determinant is zero. The filter's common-mode DC gain is
1 / ((2k - 1)(2k(2k - 1) - 2)) for order 3:

| k | model (dB) | design review R2 (dB) |
|---|---|---|
| 1.5 | -18.06 | -18 |
| 2 | -29.54 | -29.5 |
| 3 | -42.92 | -42.9 |

`tests/test_filtermodel.py` holds the three values and the refusal of
k = 1. The model agrees with the review; the cm bench on the core will
measure it.

## Mismatch, offset and noise

- sigma of the DC gain and of the attenuation at 3x: first-order
  sensitivities of the graph to each unit's error (output copies against
  their main devices, feedback copies against the main device), summed in
  power. The unit figure is the pair sigma of the mismatch constants
  (`batlad/mismatch.py`), so one unit is off by sigma / sqrt(2). A
  fixed-seed Monte Carlo of the same graph (4000 draws, seed 1) agrees
  within 10 % in the tests. At 1 % unit mismatch and k = 3 the model gives
  0.106 dB for the gain and 0.136 dB for the attenuation.
- Output offset: each output pair (copy against its PMOS replica) and each
  input node's PMOS sources against its main and feedback units inject a DC
  error, carried to the output by the graph's DC transfers. At 1 % and
  10 uA it gives 0.35 uA sigma.
- Input noise: the PSD injected at each input node and at the output,
  referred to the input through the graph at 10 MHz. The integrator gives
  its node and output PSDs from the tables (`models.integ_noise_a2hz`).

None of these is compared with ngspice yet: they need the filter core, and
the pending row `scope:step:prediction_vs_ngspice` names them.

## Power and bias

Power counts IBIAS, the gate line and 2 (k + k_f) PMOS units of each
integrator's input nodes, two replicas for each output pair, and a stated
budget of 50 uA for the bias block's reference and start-up branches
(`BIAS_BUDGET_A`). On the lone integ the model reads within 0.4 % of
int_cm's supply power at nine bias points (doc/integ.md).

Until the bias block is chosen, the reference current is taken to spread
1.4x between corners (design review R4, R5). At each of the four extremes
it sits sqrt(1.4) off nominal on the side worse for the row judged there:

| extreme | row | reference current |
|---|---|---|
| fastest corner (fast_cold for lpf3), tune 0 | f3db_low | x sqrt(1.4) |
| fastest corner, tune 1 | power | x sqrt(1.4) |
| slowest corner (slow_hot), tune 0 | saturation of the main devices | / sqrt(1.4) |
| slowest corner, tune 1 | f3db_high | / sqrt(1.4) |

The sizer ranks the sign-off corners by the ideal ladder's f3db at one bias
to find the fastest and slowest (doc/sizer.md).

The bias block's own model from the tables replaces this spread when the
block is built; the pending row `scope:cell:lpf3_bias` says so.
