* sink_standin: the meters of core_sink.inc on the ideal stand-in
* The stand-in has no sinks or replicas to copy, so each meter carries a
* fixed current instead: integ1's sinks sink_bias, and the output replicas
* out_bias_p and out_bias_n, unequal so that a bench must take their mean.
.param sink_bias = 5u
.param out_bias_p = 2u
.param out_bias_n = 4u
Isink1p vss sink1p_d {sink_bias}
Vsink1p sink1p_d vss 0
Isink1n vss sink1n_d {sink_bias}
Vsink1n sink1n_d vss 0
Iout3p vss out3p_d {out_bias_p}
Vout3p out3p_d vss 0
Iout3n vss out3n_d {out_bias_n}
Vout3n out3n_d vss 0
