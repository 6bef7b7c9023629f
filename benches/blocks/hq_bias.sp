hq_bias vbp settling after power-down release, code 0
.include ip/hibquad.sp
.include ip/hq_int.sp
.include ip/hq_cmff.sp
.include ip/hq_dynbias.sp
.include benches/fixture.sp
.include benches/bias.sp

* CODE 0, PD RELEASED AT 200 NS
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vpd pd_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)

* FULL-SCALE DC INPUT
isp 0 inp {ib0/2}
isn 0 inn {-ib0/2}

.control
save xdut.vbp vdd
tran 1n 2.2u
let release = 200n
let stop = 2.2u

* FINAL VALUE
* mean over the last 0.5 us, and the 1% band about it
meas tran vbp_final avg v(xdut.vbp) from=1.7u to=2.2u
let band = 0.01*abs(vbp_final)

* LAST SAMPLE OUTSIDE THE BAND
* interpolated back into the band between it and the next sample
let vbp = v(xdut.vbp)
let outside = abs(vbp - vbp_final) gt band
let index = vector(length(time))
let last = vecmax(outside*index)
let settle = release
if last ge length(time) - 1
  echo "vbp is still outside its 1% band at the end of the run"
  let settle = stop
else
  if last gt 0
    let next = last + 1
    let bound = vbp_final + band
    if vbp[last] lt vbp_final
      let bound = vbp_final - band
    end
    let settle = time[last] + (bound - vbp[last])/(vbp[next] - vbp[last])*(time[next] - time[last])
  end
end

* A vbp that never leaves its power-down level (vdd) or never moves gets the whole
* run as its figure, which fails the row.
if settle le release
  echo "vbp never left its 1% band after release"
  let settle = stop
end
if vbp_final gt 0.95*v(vdd)[0]
  echo "vbp stayed at its power-down level"
  let settle = stop
end
let vbp_settle_ns = (settle - release)*1e9
print vbp_settle_ns vbp_final
.endc
.end
