lasar cdac unit capacitors and the dac's own differential nonlinearity

* one dac at code 000000 with its top plates held at the common mode
vsupply vdd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vtopp topp 0 0.9
vtopn topn 0 0.9
xdac vdd 0 vrefp vrefn topp topn 0 0 0 0 0 0 cdac

.control
op

* every unit by weight, p side then n side
let units = vector(128)
let weight = 0*vector(14)
let index = 0
let slot = 0
foreach side p n
  foreach bit 5 4 3 2 1 0
    let count = 2^$bit
    let i = 0
    while i < count
      set name = xc{$side}{$bit}_{$&i}
      let units[index] = @c.xdac.{$name}.c1[capacitance]
      let weight[slot] = weight[slot] + units[index]
      let index = index + 1
      let i = i + 1
    end
    let slot = slot + 1
  end
  set name = xc{$side}d
  let units[index] = @c.xdac.{$name}.c1[capacitance]
  let index = index + 1
  let slot = slot + 1
end
let mean_ff = 1e15*mean(units)
let unit_sigma_pct = 100*sqrt(mean((units - mean(units))^2))/mean(units)

* differential output of every code, as a share of each side's total
let totalp = 6*mean(weight[0,5]) + units[63]
let totaln = 6*mean(weight[7,12]) + units[127]
let level = 0*vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    if floor(code/2^(5 - bit)) - 2*floor(code/2^(6 - bit)) eq 1
      let level[code] = level[code] + weight[bit]/totalp + weight[bit + 7]/totaln
    end
    let bit = bit + 1
  end
  let code = code + 1
end

* endpoint lsb
let lsb = (level[63] - level[0])/63
let steps = (level[1,63] - level[0,62])/lsb - 1
let dac_dnl_lsb = vecmax(abs(steps))
echo "unit_mean_ff = $&mean_ff"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
shell sh $ROOT/benches/cputime.sh
.endc

.end
