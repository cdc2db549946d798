comparator ready margin with alternating decisions from 25 mV down to 3 uV

.param vdd_val={vdd}

vdd vdd 0 {vdd_val}
vss vss 0 0

* inputs change while CK is low; each magnitude is taken as +, -, - and + (flip, flip, repeat, flip)
vp inp 0 pwl(
+ 0.00n 0.9125000 4.15n 0.9125000 4.20n 0.8875000 8.15n 0.8875000 8.20n 0.8875000 12.15n 0.8875000
+ 12.20n 0.9125000 16.15n 0.9125000 16.20n 0.9050000 20.15n 0.9050000 20.20n 0.8950000 24.15n 0.8950000
+ 24.20n 0.8950000 28.15n 0.8950000 28.20n 0.9050000 32.15n 0.9050000 32.20n 0.9015000 36.15n 0.9015000
+ 36.20n 0.8985000 40.15n 0.8985000 40.20n 0.8985000 44.15n 0.8985000 44.20n 0.9015000 48.15n 0.9015000
+ 48.20n 0.9005000 52.15n 0.9005000 52.20n 0.8995000 56.15n 0.8995000 56.20n 0.8995000 60.15n 0.8995000
+ 60.20n 0.9005000 64.15n 0.9005000 64.20n 0.9001500 68.15n 0.9001500 68.20n 0.8998500 72.15n 0.8998500
+ 72.20n 0.8998500 76.15n 0.8998500 76.20n 0.9001500 80.15n 0.9001500 80.20n 0.9000500 84.15n 0.9000500
+ 84.20n 0.8999500 88.15n 0.8999500 88.20n 0.8999500 92.15n 0.8999500 92.20n 0.9000500 96.15n 0.9000500
+ 96.20n 0.9000150 100.15n 0.9000150 100.20n 0.8999850 104.15n 0.8999850 104.20n 0.8999850 108.15n 0.8999850
+ 108.20n 0.9000150 112.15n 0.9000150 112.20n 0.9000050 116.15n 0.9000050 116.20n 0.8999950 120.15n 0.8999950
+ 120.20n 0.8999950 124.15n 0.8999950 124.20n 0.9000050 128.15n 0.9000050 128.20n 0.9000015 132.15n 0.9000015
+ 132.20n 0.8999985 136.15n 0.8999985 136.20n 0.8999985 140.15n 0.8999985 140.20n 0.9000015)
vn inn 0 pwl(
+ 0.00n 0.8875000 4.15n 0.8875000 4.20n 0.9125000 8.15n 0.9125000 8.20n 0.9125000 12.15n 0.9125000
+ 12.20n 0.8875000 16.15n 0.8875000 16.20n 0.8950000 20.15n 0.8950000 20.20n 0.9050000 24.15n 0.9050000
+ 24.20n 0.9050000 28.15n 0.9050000 28.20n 0.8950000 32.15n 0.8950000 32.20n 0.8985000 36.15n 0.8985000
+ 36.20n 0.9015000 40.15n 0.9015000 40.20n 0.9015000 44.15n 0.9015000 44.20n 0.8985000 48.15n 0.8985000
+ 48.20n 0.8995000 52.15n 0.8995000 52.20n 0.9005000 56.15n 0.9005000 56.20n 0.9005000 60.15n 0.9005000
+ 60.20n 0.8995000 64.15n 0.8995000 64.20n 0.8998500 68.15n 0.8998500 68.20n 0.9001500 72.15n 0.9001500
+ 72.20n 0.9001500 76.15n 0.9001500 76.20n 0.8998500 80.15n 0.8998500 80.20n 0.8999500 84.15n 0.8999500
+ 84.20n 0.9000500 88.15n 0.9000500 88.20n 0.9000500 92.15n 0.9000500 92.20n 0.8999500 96.15n 0.8999500
+ 96.20n 0.8999850 100.15n 0.8999850 100.20n 0.9000150 104.15n 0.9000150 104.20n 0.9000150 108.15n 0.9000150
+ 108.20n 0.8999850 112.15n 0.8999850 112.20n 0.8999950 116.15n 0.8999950 116.20n 0.9000050 120.15n 0.9000050
+ 120.20n 0.9000050 124.15n 0.9000050 124.20n 0.8999950 128.15n 0.8999950 128.20n 0.8999985 132.15n 0.8999985
+ 132.20n 0.9000015 136.15n 0.9000015 136.20n 0.9000015 140.15n 0.9000015 140.20n 0.8999985)

* clock from a logic driver, 2.5 ns evaluate and 1.5 ns precharge
vck ckin 0 pulse(0 {vdd_val} 1n 50p 50p 2.45n 4n)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

xdut vdd vss ck inp inn outp outn rdy comparator

* loads: the sar_logic gates, selector inputs and wire that slice 1 puts on each output
xl_one rdy outp vss vss vss vss vdd vdd l_one sky130_fd_sc_hd__a22oi_2
xl_zero rdy outn vss vss vss vss vdd vdd l_zero sky130_fd_sc_hd__a22oi_1
xl_ready rdy vss vss vss vdd vss vss vdd vdd l_ready sky130_fd_sc_hd__o41ai_1
xl_odd rdy outn vss vss vss vss vss vdd vdd l_odd sky130_fd_sc_hd__a221oi_1
xl_dac1 rdy outn vss vss vdd vdd l_dac1 sky130_fd_sc_hd__nand2_1
xl_dac2 vdd rdy outn vss vss vss vss vdd vdd l_dac2 sky130_fd_sc_hd__a32oi_1
xl_dac3 vdd rdy outn vss vss vss vss vdd vdd l_dac3 sky130_fd_sc_hd__a32oi_1
xl_test rdy vss vdd vss vss vdd vdd l_test sky130_fd_sc_hd__o21a_1
xl_look3 rdy vss vdd vss vss vdd vdd l_look3 sky130_fd_sc_hd__o21a_1
xl_look5 rdy vss vdd vss vss vdd vdd l_look5 sky130_fd_sc_hd__o21a_1
xl_idle rdy vss vss vss vss vdd vdd l_idle sky130_fd_sc_hd__nor3_2
xl_trial1 rdy vss vss vss vss vdd vdd l_trial1 sky130_fd_sc_hd__o21ba_1
xl_trial3 rdy vss vss vss vss vdd vdd l_trial3 sky130_fd_sc_hd__o21ba_1
xl_selp selp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ selector gates on OUTPa
xl_seln selp outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl_selrp selr rdy vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7 $ on RDYa and RDYx
xl_selrn selr rdy vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.853 as=0.853 pd=6.46 ps=6.46
cwp outp 0 12f
cwn outn 0 12f
cwr rdy 0 12f

.save v(vdd) v(inp) v(inn) v(ck) v(outp) v(outn) v(rdy)

.control
tran 10p 145.2n
meas tran vdd find v(vdd) at=0.5n
let half = vdd / 2
let hi90 = 0.9 * vdd
let lo10 = 0.1 * vdd
let errors = 0
let margin = 1
let k = 0
while k < 36
  let ta = k * 4n + 0.5n
  let tb = ta + 1.2n
  let tc = ta + 4n
  meas tran tck when v(ck)=$&half rise=1 from=$&ta to=$&tb
  meas tran tckf when v(ck)=$&half fall=1 from=$&tck to=$&tc
  let tend = tckf - 10p
  let tnext = tckf + 1.3n
  meas tran rmax max v(rdy) from=$&tck to=$&tend
  meas tran rlow min v(rdy) from=$&tckf to=$&tnext
  if rlow > half
    echo "cycle $&k: RDY stayed high in precharge"
    let errors = errors + 1
  end
  if rmax < half
    echo "cycle $&k: RDY never rose"
    let errors = errors + 1
  else
    meas tran tr when v(rdy)=$&half rise=1 from=$&tck to=$&tend
    let tr2 = tr + 30p
    meas tran rmin min v(rdy) from=$&tr2 to=$&tend
    if rmin < half
      echo "cycle $&k: RDY fell or rose again while CK was high"
      let errors = errors + 1
    end
    meas tran opr find v(outp) at=$&tr
    meas tran onr find v(outn) at=$&tr
    if (opr > half) = (onr > half)
      echo "cycle $&k: RDY rose while OUTP = OUTN"
      let errors = errors + 1
    end
    meas tran opf find v(outp) at=$&tend
    meas tran vinp find v(inp) at=$&tck
    meas tran vinn find v(inn) at=$&tck
    let v = vinp - vinn
    * decisions are judged only above the 5 mV offset that the drawn comparator may have
    if abs(v) > 4m
      if (opf > half) <> (v > 0)
        echo "cycle $&k: decision disagrees with input $&v"
        let errors = errors + 1
      end
    end
    let tfinal = tck
    if opf > half
      meas tran pext min v(outp) from=$&tck to=$&tend
      if pext < hi90
        meas tran tp when v(outp)=$&hi90 rise=last from=$&tck to=$&tend
        if tp > tfinal
          let tfinal = tp
        end
      end
      meas tran next max v(outn) from=$&tck to=$&tend
      if next > lo10
        meas tran tn when v(outn)=$&lo10 fall=last from=$&tck to=$&tend
        if tn > tfinal
          let tfinal = tn
        end
      end
    else
      meas tran next min v(outn) from=$&tck to=$&tend
      if next < hi90
        meas tran tn when v(outn)=$&hi90 rise=last from=$&tck to=$&tend
        if tn > tfinal
          let tfinal = tn
        end
      end
      meas tran pext max v(outp) from=$&tck to=$&tend
      if pext > lo10
        meas tran tp when v(outp)=$&lo10 fall=last from=$&tck to=$&tend
        if tp > tfinal
          let tfinal = tp
        end
      end
    end
    let m = tr - tfinal
    if m < margin
      let margin = m
    end
    let dps = 1e12 * (tr - tck)
    let mps = 1e12 * m
    echo "cycle $&k: input $&v decision ps $&dps margin ps $&mps"
  end
  let k = k + 1
end
let rdy_margin_ps = 1e12 * margin
echo "rdy_margin_ps = $&rdy_margin_ps"
echo "rdy_errors = $&errors"
shell sh $ROOT/benches/cputime.sh
.endc

.end
