* supplies and references with their source impedances
* span is 0.8 V times (dac total + top-plate parasitic) / dac total, 10.0% parasitic at tt
* (dacstep bench, extracted comparator)
.param vref_span=0.880
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vrefp_src vrefp_src 0 {0.9+vref_span/2}
rrefp vrefp_src vrefp_l 10
lrefp vrefp_l vrefp 1n
vrefn_src vrefn_src 0 {0.9-vref_span/2}
rrefn vrefn_src vrefn_l 10
lrefn vrefn_l vrefn 1n
