* startup bench: supply ramp for the bias, then EN for the mirror and comparator, 2 mA range
.include ../analog/unasteer_core.spice

* supply and reference ramp together, EN rises once the bias has settled
VSUP vdd 0 pwl(0 0 100n {vdd})
IREF vdd iref pwl(0 0 100n 50u)
RREF vdd iref 10meg
VEN en_s 0 pwl(0 0 1u 0 1.0001u {vdd})
REN en_s en 1k
VRANGE range_s 0 pwl(0 0 100n {vdd})
RRANGE range_s range 1k
VLO lo_s 0 0
RLO lo_s lo 1k
VHI hi_s 0 pwl(0 0 100n {vdd})
RHI hi_s hi 1k

* line terminations
RLP vdd outp 25
CLP outp 0 1p
RLN vdd outn 25
CLN outn 0 1p
CDEC decide 0 5f

* routing as in the SUB step: the dummy on CALA, the LSB path on CALB, the rest on OUTN
XDUT vdd 0 iref range lo en lo lo decide outp outn
+ lo lo lo lo lo lo lo lo hi hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo unasteer_core

.tran 1n 2.5u
.save v(vdd) v(xdut.vbn) v(xdut.vbc) v(xdut.vbp) v(xdut.cala) v(xdut.calb) v(xdut.xmir.ya) v(xdut.xmir.yb) v(xdut.xmir.za) v(xdut.xmir.zb) v(xdut.ina) v(xdut.inb)
.control
run

* each node is settled once it stays within 1% of its value at the end of its phase
* A failed meas keeps its old value, so each result starts at -1 and is checked. A node that
* fails a measure counts as settled at 10 us, longer than the run.
let bias_end = 999n
let en_start = 1u
let en_end = 2.499u
let failed_measures = 0

* bias from the supply ramp
let bias_ns = 0
foreach node vbn vbc vbp
  let final = -1
  let worst = -1
  let settled = -1
  meas tran final find v(xdut.$node) at=$&bias_end
  if final > 0
    let error = abs(v(xdut.$node) - final) / final
    meas tran worst max error from=0 to=$&bias_end
  end
  if worst > 0.01
    meas tran settled when error=0.01 cross=last from=0 to=$&bias_end
  end
  if (worst ge 0) and (worst le 0.01)
    let settled = 0
  end
  if settled < 0
    let failed_measures = failed_measures + 1
    let settled = 10u
  end
  let bias_ns = max(bias_ns, settled * 1e9)
end

* mirror and comparator from EN
let enable_ns = 0
foreach node cala calb xmir.ya xmir.yb xmir.za xmir.zb ina inb
  let final = -1
  let worst = -1
  let settled = -1
  meas tran final find v(xdut.$node) at=$&en_end
  if final > 0
    let error = abs(v(xdut.$node) - final) / final
    meas tran worst max error from=$&en_start to=$&en_end
  end
  if worst > 0.01
    meas tran settled when error=0.01 cross=last from=$&en_start to=$&en_end
  end
  if (worst ge 0) and (worst le 0.01)
    let settled = en_start
  end
  if settled < 0
    let failed_measures = failed_measures + 1
    let settled = 10u
  end
  let enable_ns = max(enable_ns, (settled - en_start) * 1e9)
end
let settle_ns = max(bias_ns, enable_ns)
print bias_ns enable_ns settle_ns failed_measures
.endc
.end
