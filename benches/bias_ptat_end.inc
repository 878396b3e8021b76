* ==============================================================================
* bias_ptat_end.inc  --  dVbe across R over nf(T)*VT*ln 24 at the end of a run
* ==============================================================================

* control fragment: xbias is kw_ptat with its R input on ibb, tcel follows the
* temperature, and last indexes the final point; nf(T) as in the bias_dc bench
let tk = tcel[last] + 273.15
let nf = 1.018 * (1 + 1.5e-4 * (tcel[last] - 27))
let vr = ibb[last] - xbias.xleaf.nqb[last]
let ptat_ratio = vr / (nf * 1.380649e-23 * tk / 1.602176634e-19 * ln(24))
