hibquad cascode window on vbi and replica headroom at every code
.include ip/hibquad.sp
.include benches/fixture.sp
.include benches/bias.sp

.param b0=0 b1=0 b2=0 b3=0 code=0 half=0
vc0 code0_drive 0 {b0*vdd}
vc1 code1_drive 0 {b1*vdd}
vc2 code2_drive 0 {b2*vdd}
vc3 code3_drive 0 {b3*vdd}
vpd pd_drive 0 0

* FULL-SCALE DC INPUT
* I_B/2 into inp and out of inn when half = 1
isp 0 inp dc {half*(ib0 + code*(ib15 - ib0)/15)/2}
isn 0 inn dc {-half*(ib0 + code*(ib15 - ib0)/15)/2}

.control
let vbi = vector(32)
let lower = vector(32)
let upper = vector(32)
let replica = vector(32)
let half = 0
while half < 2
  alterparam half = $&half
  let code = 0
  while code < 16
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    alterparam code = $&code
    reset
    op
    let k = 16*half + code

* LOWER EDGE, MIRROR DEVICES
    let worst = 10
    foreach int xint1 xint2
      foreach dev xm1p xmxp xtap xtbp xm1n xmxn xtan xtbn
        let margin = @n.xdut.{$int}.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$int}.{$dev}.nsg13_lv_nmos[vdss]
        let worst = min(worst, margin)
      end
    end
    foreach cm xcm1 xcm2
      foreach dev xsp xsn
        let margin = @n.xdut.{$cm}.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$cm}.{$dev}.nsg13_lv_nmos[vdss]
        let worst = min(worst, margin)
      end
    end
    let lower[k] = worst

* UPPER EDGE, CASCODES
    let worst = 10
    foreach int xint1 xint2
      foreach dev xm3p xmxcp xtacp xtbcp xm3n xmxcn xtacn xtbcn
        let margin = @n.xdut.{$int}.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$int}.{$dev}.nsg13_lv_nmos[vdss]
        let worst = min(worst, margin)
      end
    end
    foreach cm xcm1 xcm2
      foreach dev xscp xscn
        let margin = @n.xdut.{$cm}.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$cm}.{$dev}.nsg13_lv_nmos[vdss]
        let worst = min(worst, margin)
      end
    end
    let upper[k] = worst

* REPLICA HEADROOM
* the floor unit runs at the replica units' current density, so the larger knee counts
    let knee = max(abs(@n.xdut.xdyn.xsf.nsg13_lv_pmos[vdss]), abs(@n.xdut.xdyn.xsfl.nsg13_lv_pmos[vdss]))
    let replica[k] = v(vdd) - v(xdut.vbi) - knee
    let vbi[k] = v(xdut.vbi)
    let code = code + 1
  end
  let half = half + 1
end

* FIGURES
let code = 0
while code < 16
  set c = "$&code"
  let k = code + 16
  let vbi{$c}_v = vbi[code]
  let lower{$c}_mv = lower[code]*1e3
  let upper{$c}_mv = upper[code]*1e3
  let replica{$c}_mv = replica[code]*1e3
  let vbi{$c}_half_v = vbi[k]
  let lower{$c}_half_mv = lower[k]*1e3
  let upper{$c}_half_mv = upper[k]*1e3
  let replica{$c}_half_mv = replica[k]*1e3
  print vbi{$c}_v lower{$c}_mv upper{$c}_mv replica{$c}_mv
  print vbi{$c}_half_v lower{$c}_half_mv upper{$c}_half_mv replica{$c}_half_mv
  let code = code + 1
end
.endc
.end
