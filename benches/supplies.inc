* supplies and references with their source impedances
* span is 0.8 V times (dac total + top-plate parasitic) / dac total, with the parasitic of the
* slow corner (10.3%, dacstep bench, extracted comparator), the smallest of the three, so full
* scale stays within 1.6 Vppd at every corner and the ends of a full-scale ramp reach 0 and 63
.param vref_span=0.883
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vrefp_src vrefp_src 0 {0.9+vref_span/2}
rrefp vrefp_src vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_src 0 {0.9-vref_span/2}
rrefn vrefn_src vrefn_l 10
lrefn vrefn_l vrefn 1n
