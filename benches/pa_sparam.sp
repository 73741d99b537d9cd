Ondavo drawn PA stage S-parameters between its own networks, 1 to 200 GHz
* ------------------------------------------------------------------------------
* pa_sparam.sp    Stability of the extracted PA between its networks
* ------------------------------------------------------------------------------

.include $ROOT/build/xschem/level_shifter.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/clamp.spice
.include $ROOT/build/xschem/trim.spice
.include $ROOT/build/xschem/match_mid.spice
.include $ROOT/build/xschem/match_out.spice
.include $ROOT/benches/host.spice

* Inductance estimate scale, as in the macro
.param est_scale=1
.param ldec_scale={est_scale}

* ------------------------------------------------------------------------------
* Supplies and host
* ------------------------------------------------------------------------------

vsupply  supply  0  {vdd}
rsupply  supply  vcc  0.1
vlogic   vddl  0  {vddl}
xiref    iref  vcc  0  host_iref

* Absolute tolerances a hundred times the defaults (100 pA, 100 uV), as in
* sparam and the mismatch bench, because the operating point at fast and
* 125 C stops with tighter ones, where the trim legs' off switches leave
* their resistor nodes nearly floating
.option abstol=1e-10 vntol=1e-4

* ------------------------------------------------------------------------------
* Bias and clamps, woken
* ------------------------------------------------------------------------------

xls_bias  vddl  en_bias_hv  en_bias_hvb  vcc vddl 0  level_shifter
xls_cas   vddl  en_cas_hv   en_cas_hvb   vcc vddl 0  level_shifter

xbias   iref pdcas cas_on vb_drv_p vb_drv_n vb_pa_p vb_pa_n vcas_drv vcas_pa
+       vhelp_pa follow_drv_p follow_drv_n follow_pa_p follow_pa_n mirror_gate
+       ref_ground vcc 0                                                 bias
xclamp  en_bias_hv en_cas_hv pd pdcas cas_on vb_drv_p vb_drv_n vb_pa_p vb_pa_n
+       vcas_drv vcas_pa vhelp_pa follow_drv_p follow_drv_n follow_pa_p
+       follow_pa_n mirror_gate ref_ground vcc 0                         clamp

* Arm trim, codes at zero
xtrim   0 0 0 0 0 0 0 0 0 0
+       vb_drv_p vb_drv_n vb_pa_p vb_pa_n mirror_gate vcc vddl 0         trim

* ------------------------------------------------------------------------------
* PA stage between its networks
* ------------------------------------------------------------------------------

xmatch_mid  drv_out_p drv_out_n pa_in_p pa_in_n sense_drv_p sense_drv_n
+           vcc 0                                                        match_mid
xpa         pa_in_p pa_in_n pa_out_p pa_out_n cb_pa_p cb_pa_n cb_lower_pa_p
+           cb_lower_pa_n plate_gnd_pa plate_gnd_lower_pa emitter_pa_p
+           emitter_pa_n vb_pa_p vb_pa_n follow_pa_p follow_pa_n vcas_pa
+           vhelp_pa pd pdcas vcc 0                                      pa
xmatch_out  pa_out_p pa_out_n rfout_p rfout_n sense_pa_p sense_pa_n
+           vcc 0                                                        match_out

* ------------------------------------------------------------------------------
* Estimates between cells, as the macro places them
* ------------------------------------------------------------------------------

lstrap_pa      cb_pa_p             cb_pa_n        {est_scale*22p}
lriser_pa_p    cb_pa_p             cb_lower_pa_p  {est_scale*10.9p}
lriser_pa_n    cb_pa_n             cb_lower_pa_n  {est_scale*10.9p}
lvia_pa        plate_gnd_pa        0              {est_scale*0.95p}
lvia_lower_pa  plate_gnd_lower_pa  0              {est_scale*0.95p}
lemit_pa_p     emitter_pa_p        emitter_pa     {est_scale*3.35p}
lemit_pa_n     emitter_pa_n        emitter_pa     {est_scale*3.35p}
lvia_emit_pa   emitter_pa          0              {est_scale*0.95p}

xw_pa_in_p    pa_in_p      0  cparasitic c=4f
xw_pa_in_n    pa_in_n      0  cparasitic c=4f
xw_pa_out_p   pa_out_p     0  cparasitic c=6f
xw_pa_out_n   pa_out_n     0  cparasitic c=6f
xw_vb_pa_p    vb_pa_p      0  cparasitic c=15f
xw_vb_pa_n    vb_pa_n      0  cparasitic c=15f
xw_vcas_pa    vcas_pa      0  cparasitic c=20f
xw_vhelp_pa   vhelp_pa     0  cparasitic c=20f
xw_pd         pd           0  cparasitic c=20f
xw_pdcas      pdcas        0  cparasitic c=20f
xw_follow_p   follow_pa_p  0  cparasitic c=15f
xw_follow_n   follow_pa_n  0  cparasitic c=15f
xw_iref       iref         0  cparasitic c=30f

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* The drive side of match_mid carries the driver's collector feed from vcc, so
* ports 1 and 2 sit at vdd and draw almost no DC. The output side is
* DC-blocked. k does not depend on the port impedance.

vport1  drv_out_p  0  dc {vdd} ac 1  portnum 1  z0 50
vport2  drv_out_n  0  dc {vdd} ac 0  portnum 2  z0 50
vport3  rfout_p    0  dc 0     ac 0  portnum 3  z0 50
vport4  rfout_n    0  dc 0     ac 0  portnum 4  z0 50

.control
set num_threads=1
sp lin 400 0.5e9 200e9

* mixed-mode conversion, port pairs (1,2) and (3,4)
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2) / 2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4) / 2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4) / 2
let scc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2) / 2
let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2) / 2
let scc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4) / 2
let scc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4) / 2

let sdd11_re = real(sdd11)
let sdd11_im = imag(sdd11)
let sdd21_re = real(sdd21)
let sdd21_im = imag(sdd21)
let sdd12_re = real(sdd12)
let sdd12_im = imag(sdd12)
let sdd22_re = real(sdd22)
let sdd22_im = imag(sdd22)
let scc11_re = real(scc11)
let scc11_im = imag(scc11)
let scc21_re = real(scc21)
let scc21_im = imag(scc21)
let scc12_re = real(scc12)
let scc12_im = imag(scc12)
let scc22_re = real(scc22)
let scc22_im = imag(scc22)

set wr_singlescale
set wr_vecnames
wrdata stage_sparam.dat sdd11_re sdd11_im sdd21_re sdd21_im sdd12_re sdd12_im sdd22_re sdd22_im scc11_re scc11_im scc21_re scc21_im scc12_re scc12_im scc22_re scc22_im
.endc

.end
