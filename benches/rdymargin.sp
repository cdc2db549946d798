comparator ready margin with alternating decisions from 25 mV down to 3 uV

.param vdd_val={vdd}

vdd vdd 0 {vdd_val}
vss vss 0 0

* inputs change while CK is low; each magnitude is taken as +, -, - and + (flip, flip, repeat, flip)
vp inp 0 pwl(
+ 0.00n 0.9125000 3.15n 0.9125000 3.20n 0.8875000 6.15n 0.8875000 6.20n 0.8875000 9.15n 0.8875000
+ 9.20n 0.9125000 12.15n 0.9125000 12.20n 0.9050000 15.15n 0.9050000 15.20n 0.8950000 18.15n 0.8950000
+ 18.20n 0.8950000 21.15n 0.8950000 21.20n 0.9050000 24.15n 0.9050000 24.20n 0.9015000 27.15n 0.9015000
+ 27.20n 0.8985000 30.15n 0.8985000 30.20n 0.8985000 33.15n 0.8985000 33.20n 0.9015000 36.15n 0.9015000
+ 36.20n 0.9005000 39.15n 0.9005000 39.20n 0.8995000 42.15n 0.8995000 42.20n 0.8995000 45.15n 0.8995000
+ 45.20n 0.9005000 48.15n 0.9005000 48.20n 0.9001500 51.15n 0.9001500 51.20n 0.8998500 54.15n 0.8998500
+ 54.20n 0.8998500 57.15n 0.8998500 57.20n 0.9001500 60.15n 0.9001500 60.20n 0.9000500 63.15n 0.9000500
+ 63.20n 0.8999500 66.15n 0.8999500 66.20n 0.8999500 69.15n 0.8999500 69.20n 0.9000500 72.15n 0.9000500
+ 72.20n 0.9000150 75.15n 0.9000150 75.20n 0.8999850 78.15n 0.8999850 78.20n 0.8999850 81.15n 0.8999850
+ 81.20n 0.9000150 84.15n 0.9000150 84.20n 0.9000050 87.15n 0.9000050 87.20n 0.8999950 90.15n 0.8999950
+ 90.20n 0.8999950 93.15n 0.8999950 93.20n 0.9000050 96.15n 0.9000050 96.20n 0.9000015 99.15n 0.9000015
+ 99.20n 0.8999985 102.15n 0.8999985 102.20n 0.8999985 105.15n 0.8999985 105.20n 0.9000015)
vn inn 0 pwl(
+ 0.00n 0.8875000 3.15n 0.8875000 3.20n 0.9125000 6.15n 0.9125000 6.20n 0.9125000 9.15n 0.9125000
+ 9.20n 0.8875000 12.15n 0.8875000 12.20n 0.8950000 15.15n 0.8950000 15.20n 0.9050000 18.15n 0.9050000
+ 18.20n 0.9050000 21.15n 0.9050000 21.20n 0.8950000 24.15n 0.8950000 24.20n 0.8985000 27.15n 0.8985000
+ 27.20n 0.9015000 30.15n 0.9015000 30.20n 0.9015000 33.15n 0.9015000 33.20n 0.8985000 36.15n 0.8985000
+ 36.20n 0.8995000 39.15n 0.8995000 39.20n 0.9005000 42.15n 0.9005000 42.20n 0.9005000 45.15n 0.9005000
+ 45.20n 0.8995000 48.15n 0.8995000 48.20n 0.8998500 51.15n 0.8998500 51.20n 0.9001500 54.15n 0.9001500
+ 54.20n 0.9001500 57.15n 0.9001500 57.20n 0.8998500 60.15n 0.8998500 60.20n 0.8999500 63.15n 0.8999500
+ 63.20n 0.9000500 66.15n 0.9000500 66.20n 0.9000500 69.15n 0.9000500 69.20n 0.8999500 72.15n 0.8999500
+ 72.20n 0.8999850 75.15n 0.8999850 75.20n 0.9000150 78.15n 0.9000150 78.20n 0.9000150 81.15n 0.9000150
+ 81.20n 0.8999850 84.15n 0.8999850 84.20n 0.8999950 87.15n 0.8999950 87.20n 0.9000050 90.15n 0.9000050
+ 90.20n 0.9000050 93.15n 0.9000050 93.20n 0.8999950 96.15n 0.8999950 96.20n 0.8999985 99.15n 0.8999985
+ 99.20n 0.9000015 102.15n 0.9000015 102.20n 0.9000015 105.15n 0.9000015 105.20n 0.8999985)

* clock from a logic driver, 1.5 ns evaluate and 1.5 ns precharge
vck ckin 0 pulse(0 {vdd_val} 1n 50p 50p 1.45n 3n)
xckb ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
xckd ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4

xdut vdd vss ck inp inn outp outn rdy comparator

* loads: sar_logic mux and selector inputs, or4 and selector inputs, wires
xlmux vss outp vss vss vss vdd vdd lmux sky130_fd_sc_hd__mux2_1
xlsel outp vss vss vdd vdd lsel sky130_fd_sc_hd__inv_1
cwp outp 0 3f
cwn outn 0 2f
xlor rdy vss vss vss vss vss vdd vdd lor sky130_fd_sc_hd__or4_1
xlr1 rdy vss vss vdd vdd lr1 sky130_fd_sc_hd__inv_1
xlr2 rdy vss vss vdd vdd lr2 sky130_fd_sc_hd__inv_1
cwr rdy 0 5f

.save v(vdd) v(inp) v(inn) v(ck) v(outp) v(outn) v(rdy)

.control
tran 10p 109.2n
meas tran vdd find v(vdd) at=0.5n
let half = vdd / 2
let hi90 = 0.9 * vdd
let lo10 = 0.1 * vdd
let errors = 0
let margin = 1
let k = 0
while k < 36
  let ta = k * 3n + 0.5n
  let tb = ta + 1.2n
  let tc = ta + 3n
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
    if abs(v) >= 0.5m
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
.endc

.end
