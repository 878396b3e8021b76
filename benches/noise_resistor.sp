kilnwatch noise: thermal noise of the kit's poly resistors
* ==============================================================================
* noise_resistor.sp  --  rppd, rsil and rhigh noise against 4kTR
* ==============================================================================

* ------------------------------------------------------------------------------
* Resistors of kw_bias, one a node
* ------------------------------------------------------------------------------
* 1 nA sets the operating point and reads R while leaving flicker noise out
Ippd   0 nppd  dc 1n ac 1
Isil   0 nsil  dc 1n ac 1
Ihigh  0 nhigh dc 1n ac 1
XRppd  nppd  0 0 rppd  w=1u   l=48.85u
XRsil  nsil  0 0 rsil  w=0.5u l=20u
XRhigh nhigh 0 0 rhigh w=2u   l=5.51u

btemp  tcel 0 v=temper

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
* The density is read at 1 kHz, far below each resistor's own RC corner.
* The solver is the sparse one, because KLU gives wrong .noise results.
.options sparse

.control
op
let kelvin = v(tcel) + 273.15
let r_ppd  = v(nppd) / 1n
let r_sil  = v(nsil) / 1n
let r_high = v(nhigh) / 1n
let fourkt = 4 * 1.380649e-23 * kelvin

* output density over sqrt(4kTR), one resistor at a time
noise v(nppd) ippd lin 1 1k 1k
let ratio = onoise_spectrum / sqrt(op1.fourkt * op1.r_ppd)
set ratio_ppd = "$&ratio"
noise v(nsil) isil lin 1 1k 1k
let ratio = onoise_spectrum / sqrt(op1.fourkt * op1.r_sil)
set ratio_sil = "$&ratio"
noise v(nhigh) ihigh lin 1 1k 1k
let ratio = onoise_spectrum / sqrt(op1.fourkt * op1.r_high)
set ratio_high = "$&ratio"

setplot op1
let r_ppd_kohm  = r_ppd / 1e3
let r_sil_kohm  = r_sil / 1e3
let r_high_kohm = r_high / 1e3
print r_ppd_kohm r_sil_kohm r_high_kohm
echo "rppd_noise_ratio = $ratio_ppd"
echo "rsil_noise_ratio = $ratio_sil"
echo "rhigh_noise_ratio = $ratio_high"
.endc
.end
