* supplies and references with their source impedances
* span is 0.8 V times (dac total + top-plate parasitic) / dac total with a parasitic of 11.75%,
* between the slow corner's 10.3% and the typical 12.9% (dacstep bench, extracted comparator).
* With the fixed span full scale moves with the parasitic over corners. Above 12.97% code 63
* would lie beyond the last step of a full-scale ramp at ss, and below 10.4% the codes at
* 27.5 LSB from mid-scale would be 2 LSB off at ff (16.4%).
.param vref_span=0.894
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vrefp_src vrefp_src 0 {0.9+vref_span/2}
rrefp vrefp_src vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_src 0 {0.9-vref_span/2}
rrefn vrefn_src vrefn_l 10
lrefn vrefn_l vrefn 1n
