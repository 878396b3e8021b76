* ==============================================================================
* bias_sigma_end.inc  --  PTAT branch current, printed only on the PTAT point
* ==============================================================================

* control fragment after an op: xbias is kw_ptat with its R input on ibb and
* its current through vsense, tcel follows the temperature, dcok is charged
* only by a true DC solution. Qa runs at three times Qb's current with 16:128
* instances, so the loop holds nf(T)*VT*ln 24 across R.
let tk         = v(tcel) + 273.15
let nf         = 1.018 * (1 + 1.5e-4 * (v(tcel) - 27))
let vr         = v(ibb) - v(xbias.xleaf.nqb)
let ptat_ratio = vr / (nf * 1.380649e-23 * tk / 1.602176634e-19 * ln(24))
let i_branch   = vsense#branch * 1e6
let dc_ok      = v(dcok)
print ptat_ratio

* Mismatch moves the ratio by a few percent. A dead or stuck loop, or an
* operating point reached by the transient fallback, is far outside and
* gives no current.
if dc_ok gt 0.9 and ptat_ratio gt 0.8 and ptat_ratio lt 1.2
  let i_ua = i_branch
  print i_ua
end
