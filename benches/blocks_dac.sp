lasar model parameters: dac units, top-plate parasitic and sampling time constant

* The references are taken ahead of their source impedance, so that the msb step measures
* capacitance alone. Droop has its own deck.
xrefcap vrefp_src vrefn_src 0 refcap

* clock through 50 ohm, track 1 to 4 ns and 8.5 to 11.5 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 3n 7.5n)
rclk clk_src clk 50

* input: full scale, then -0.4 V before the second track phase, so that the msb step crosses
* the common mode
vinp_src vinp_src 0 pwl(0 1.3 8.3n 1.3 8.4n 0.7)
vinn_src vinn_src 0 pwl(0 0.5 8.3n 0.5 8.4n 1.1)
rinp vinp_src vinp 50
rinn vinn_src vinn 50
xsampler vdd 0 clk vinp vinn topp1 topp2 topp3 topp4 topn1 topn2 topn3 topn4 sampler

* every dac from the track code, msb dropped at 12.5 ns through a logic cell
vb5 b5_src 0 pwl(0 {vdd} 12.5n {vdd} 12.55n 0)
.subckt dac_slice vdd vrefp vrefn b5_src topp topn
xmux5 b5_src 0 0 0 0 vdd vdd b5 sky130_fd_sc_hd__mux2_1
xmux4 0 0 0 0 0 vdd vdd b4 sky130_fd_sc_hd__mux2_1
xmux3 0 0 0 0 0 vdd vdd b3 sky130_fd_sc_hd__mux2_1
xmux2 0 0 0 0 0 vdd vdd b2 sky130_fd_sc_hd__mux2_1
xmux1 0 0 0 0 0 vdd vdd b1 sky130_fd_sc_hd__mux2_1
xmux0 0 0 0 0 0 vdd vdd b0 sky130_fd_sc_hd__mux2_1
xdac vdd 0 vrefp vrefn topp topn b5 b4 b3 b2 b1 b0 cdac
xcomp vdd 0 0 topp topn outp outn rdy comparator
.ends
x1 vdd vrefp_src vrefn_src b5_src topp1 topn1 dac_slice
x2 vdd vrefp_src vrefn_src b5_src topp2 topn2 dac_slice
x3 vdd vrefp_src vrefn_src b5_src topp3 topn3 dac_slice
x4 vdd vrefp_src vrefn_src b5_src topp4 topn4 dac_slice

.control
save vdd clk vinp vinn topp1 topn1 topp2 topn2 topp3 topn3 topp4 topn4
+ x1.xdac.botp5 x1.xdac.botn5 x2.xdac.botp5 x2.xdac.botn5
+ x3.xdac.botp5 x3.xdac.botn5 x4.xdac.botp5 x4.xdac.botn5
tran 20p 16.5n

* track settling of a 1.2 V step, from the clock's rise to within 3 mV
let vd = v(topp1) - v(topn1)
let track = (time gt 8.5n) * (time lt 11.4n)
let outside = abs(vd - v(vinp) + v(vinn)) gt 3m
let settle_time = vecmax(time * track * outside) - 8.55n
echo "track_settle = $&settle_time"

* each side's msb step, top plate against bottom plate
let before = (time gt 12n) * (time lt 12.4n)
let after = (time gt 15.9n) * (time lt 16.4n)
foreach k 1 2 3 4
  foreach side p n
    let top = v(top{$side}{$k})
    let bottom = v(x{$k}.xdac.bot{$side}5)
    let dtop = mean(top * after) / mean(after) - mean(top * before) / mean(before)
    let dbottom = mean(bottom * after) / mean(after) - mean(bottom * before) / mean(before)
    echo "msb_step{$k}{$side} = $&dtop"
    echo "msb_bottom{$k}{$side} = $&dbottom"
  end
end

* every capacitor of the four dacs, the list written from the cdac netlist by benches/blocks.py
shell sh $ROOT/benches/cputime.sh
.endc

.end
