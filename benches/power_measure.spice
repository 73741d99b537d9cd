* ------------------------------------------------------------------------------
* power_measure.spice    Control lines of the power sweeps
* ------------------------------------------------------------------------------
* Included inside the control block, after level_end is composed.

save v(env) v(rfout_p) v(rfout_n) i(vsupply)
save v(xdut.drv_in_p) v(xdut.drv_in_n) v(xdut.drv_out_p) v(xdut.drv_out_n)
save v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n) v(xdut.cb_drv_p) v(xdut.cb_drv_n) v(xdut.vcas_drv)
save v(xdut.pa_in_p) v(xdut.pa_in_n) v(xdut.pa_out_p) v(xdut.pa_out_n)
save v(xdut.xpa.mid_p) v(xdut.xpa.mid_n) v(xdut.cb_pa_p) v(xdut.cb_pa_n) v(xdut.vcas_pa)
save v(xdut.xpa.damp_p) v(xdut.xdriver.damp_p)
save l.xdut.xdriver.xcdecp1.lmim#branch
save v(vcc) v(xdut.follow_drv_p) v(xdut.follow_drv_n) v(xdut.follow_pa_p) v(xdut.follow_pa_n)
save v(xdut.xbias.base_drv_p) v(xdut.xbias.base_drv_n) v(xdut.xpa.base_ref_p) v(xdut.xpa.base_ref_n)
save v(xdut.xbias.cbase_drv) v(xdut.xbias.cbase_pa) v(iref) v(xdut.xbias.mirror_cascode) v(xdut.xbias.vsrc_gate)
let stop = level_end[length(level_end) - 1] + 50p
tran 0.3p $&stop 0 0.3p

* ------------------------------------------------------------------------------
* Waveforms for the measures
* ------------------------------------------------------------------------------
* Collector-base voltage of every chain HBT, and the net cascode base current
* of each stage from the drops across the 18.4 ohm feeds of its arms. The
* bias HBTs see only DC, so theirs are read once at the end of each level.

let carrier = 2*pi*rf_freq
let vout    = v(rfout_p) - v(rfout_n)
let vcos    = vout*cos(carrier*time)
let vsin    = vout*sin(carrier*time)
let vpa     = v(xdut.pa_in_p) - v(xdut.pa_in_n)
let vpa_cos = vpa*cos(carrier*time)
let vpa_sin = vpa*sin(carrier*time)
let vcb1    = v(xdut.drv_out_p) - v(xdut.cb_drv_p)
let vcb2    = v(xdut.drv_out_n) - v(xdut.cb_drv_n)
let vcb3    = v(xdut.xdriver.mid_p) - v(xdut.drv_in_p)
let vcb4    = v(xdut.xdriver.mid_n) - v(xdut.drv_in_n)
let vcb5    = v(xdut.pa_out_p) - v(xdut.cb_pa_p)
let vcb6    = v(xdut.pa_out_n) - v(xdut.cb_pa_n)
let vcb7    = v(xdut.xpa.mid_p) - v(xdut.pa_in_p)
let vcb8    = v(xdut.xpa.mid_n) - v(xdut.pa_in_n)
let vcb9    = v(xdut.follow_drv_p) - v(xdut.xbias.base_drv_p)
let vcb10   = v(xdut.follow_drv_n) - v(xdut.xbias.base_drv_n)
let vcb11   = v(xdut.follow_pa_p) - v(xdut.xpa.base_ref_p)
let vcb12   = v(xdut.follow_pa_n) - v(xdut.xpa.base_ref_n)
let vcb13   = v(vcc) - v(xdut.follow_drv_p)
let vcb14   = v(vcc) - v(xdut.follow_drv_n)
let vcb15   = v(vcc) - v(xdut.follow_pa_p)
let vcb16   = v(vcc) - v(xdut.follow_pa_n)
let vcb17   = v(xdut.vcas_drv) - v(xdut.xbias.cbase_drv)
let vcb18   = v(xdut.vcas_pa) - v(xdut.xbias.cbase_pa)
let vcb19   = v(xdut.xbias.mirror_cascode) - v(iref)
let vcb20   = v(xdut.xbias.vsrc_gate) - v(iref)
let ibcb_drv = 1e6*(2*v(xdut.vcas_drv) - v(xdut.cb_drv_p) - v(xdut.cb_drv_n))/18.4
let ibcb_pa  = 1e6*(2*v(xdut.vcas_pa) - v(xdut.cb_pa_p) - v(xdut.cb_pa_n))/18.4
let supply  = -i(vsupply)

* ------------------------------------------------------------------------------
* Each level over its last 80 periods
* ------------------------------------------------------------------------------
* The supply current is also averaged over the 80 periods before, and the
* largest difference is echoed to show that the bias has settled. The supply
* current holds the host reference mirror, so pdc counts the reference pin.

let nlevel  = length(level_end)
let window  = 80/rf_freq
let pin_v   = vector(nlevel)
let pout_v  = vector(nlevel)
let pa_in_v = vector(nlevel)
let pdc_v   = vector(nlevel)
let vcb_v   = vector(nlevel)
let ibcb_v  = vector(nlevel)
let drift   = 0
let level   = 0
while level < nlevel
  let tstop  = level_end[$&level]
  let tstart = tstop - window
  let tprior = tstart - window
  meas tran acos integ vcos from=$&tstart to=$&tstop
  meas tran asin integ vsin from=$&tstart to=$&tstop
  meas tran pa_cos integ vpa_cos from=$&tstart to=$&tstop
  meas tran pa_sin integ vpa_sin from=$&tstart to=$&tstop
  meas tran envelope avg v(env) from=$&tstart to=$&tstop
  meas tran idc avg supply from=$&tstart to=$&tstop
  meas tran idc_prior avg supply from=$&tprior to=$&tstart
  let vcb_level = 0
  foreach name vcb1 vcb2 vcb3 vcb4 vcb5 vcb6 vcb7 vcb8
    meas tran vcb_peak max $name from=$&tstart to=$&tstop
    let vcb_level = max(vcb_level, vcb_peak)
  end
  foreach name vcb9 vcb10 vcb11 vcb12 vcb13 vcb14 vcb15 vcb16 vcb17 vcb18 vcb19 vcb20
    meas tran vcb_bias find $name at=$&tstop
    let vcb_level = max(vcb_level, vcb_bias)
  end
  meas tran ib_drv avg ibcb_drv from=$&tstart to=$&tstop
  meas tran ib_pa avg ibcb_pa from=$&tstart to=$&tstop
  let amplitude = 2*sqrt(acos^2 + asin^2)/window
  let pin_v[$&level]  = 10*log10(1e3*envelope^2/800)
  let pout_v[$&level] = 10*log10(1e3*amplitude^2/200)
  let pa_in_v[$&level] = 2*sqrt(pa_cos^2 + pa_sin^2)/window
  let pdc_v[$&level]  = 1e3*idc*@vsupply[dc]
  let vcb_v[$&level]  = vcb_level
  let ibcb_v[$&level] = min(ib_drv, ib_pa)
  let drift = max(drift, 100*abs(idc - idc_prior)/idc)
  let level = level + 1
end
echo largest supply current change between the last two windows of a level: $&drift %

* RF current of the damping branch of each stage, of one driver CB plate and
* of the PA vcas feed at the top level, for the rsil contact rating (0.11 mA a
* contact). The drawn pa has no named plate device to probe.
let last   = nlevel - 1
let tstop  = level_end[$&last]
let tstart = tstop - window
let idamp_pa  = (v(xdut.cb_pa_p) - v(xdut.xpa.damp_p))/5.0
let idamp_drv = (v(xdut.cb_drv_p) - v(xdut.xdriver.damp_p))/5.0
let iplate_drv = l.xdut.xdriver.xcdecp1.lmim#branch
let ifeed_pa  = (v(xdut.vcas_pa) - v(xdut.cb_pa_p))/18.4
meas tran idamp_pa_rms rms idamp_pa from=$&tstart to=$&tstop
let idamp_pa_ma = 1e3*idamp_pa_rms
echo idamp_pa_rms_ma = $&idamp_pa_ma
meas tran idamp_drv_rms rms idamp_drv from=$&tstart to=$&tstop
let idamp_drv_ma = 1e3*idamp_drv_rms
echo idamp_drv_rms_ma = $&idamp_drv_ma
meas tran iplate_drv_rms rms iplate_drv from=$&tstart to=$&tstop
let iplate_drv_ma = 1e3*iplate_drv_rms
echo iplate_drv_rms_ma = $&iplate_drv_ma
meas tran ifeed_pa_rms rms ifeed_pa from=$&tstart to=$&tstop
let ifeed_pa_ma = 1e3*ifeed_pa_rms
echo ifeed_pa_rms_ma = $&ifeed_pa_ma

set sweep = $curplot
setplot new
let pin_dbm     = {$sweep}.pin_v
let pout_dbm    = {$sweep}.pout_v
let pdc_mw      = {$sweep}.pdc_v
let vcb_max_v   = {$sweep}.vcb_v
let ibcb_min_ua = {$sweep}.ibcb_v
let pa_in_v     = {$sweep}.pa_in_v
setscale pin_dbm
set wr_singlescale
set wr_vecnames
wrdata power.dat pout_dbm pdc_mw vcb_max_v ibcb_min_ua pa_in_v
