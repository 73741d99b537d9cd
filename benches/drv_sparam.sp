Ondavo driver stage S-parameters between its own networks, 1 to 200 GHz
* ------------------------------------------------------------------------------
* drv_sparam.sp    Stability of the driver between its networks
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

* ------------------------------------------------------------------------------
* Supplies and host
* ------------------------------------------------------------------------------

vsupply  supply  0  {vdd}
rsupply  supply  vcc  0.1
vlogic   vddl  0  {vddl}
xiref    iref  vcc  0  host_iref

* Absolute tolerances ten times the defaults (1 pA, 1 uV), because gmin
* stepping of the operating point fails at fast and 125 C without them
.option abstol=1e-11 vntol=1e-5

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
* Driver stage between its networks
* ------------------------------------------------------------------------------

xmatch_in   rfin_p rfin_n drv_in_p drv_in_n 0                            match_in
xdriver     drv_in_p drv_in_n drv_out_p drv_out_n cb_drv_p cb_drv_n
+           plate_gnd_drv emitter_drv_p emitter_drv_n vb_drv_p vb_drv_n
+           vcas_drv pd pdcas 0                                          driver
xmatch_mid  drv_out_p drv_out_n pa_in_p pa_in_n sense_drv_p sense_drv_n
+           vcc 0                                                        match_mid

* ------------------------------------------------------------------------------
* Estimates between cells, as the macro places them
* ------------------------------------------------------------------------------

lstrap_drv     cb_drv_p       cb_drv_n     {est_scale*22p}
lvia_drv       plate_gnd_drv  0            {est_scale*0.5p}
lemit_drv_p    emitter_drv_p  emitter_drv  {est_scale*1.16p}
lemit_drv_n    emitter_drv_n  emitter_drv  {est_scale*1.16p}
lvia_emit_drv  emitter_drv    0            {est_scale*0.95p}

xw_drv_in_p   drv_in_p     0  cparasitic c=4f
xw_drv_in_n   drv_in_n     0  cparasitic c=4f
xw_drv_out_p  drv_out_p    0  cparasitic c=4f
xw_drv_out_n  drv_out_n    0  cparasitic c=4f
xw_pa_in_p    pa_in_p      0  cparasitic c=4f
xw_pa_in_n    pa_in_n      0  cparasitic c=4f
xw_vb_drv_p   vb_drv_p     0  cparasitic c=15f
xw_vb_drv_n   vb_drv_n     0  cparasitic c=15f
xw_vcas_drv   vcas_drv     0  cparasitic c=20f
xw_pd         pd           0  cparasitic c=20f
xw_pdcas      pdcas        0  cparasitic c=20f
xw_iref       iref         0  cparasitic c=30f

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Both sides are DC-blocked by the networks. k does not depend on the port
* impedance.

vport1  rfin_p   0  dc 0  ac 1  portnum 1  z0 50
vport2  rfin_n   0  dc 0  ac 0  portnum 2  z0 50
vport3  pa_in_p  0  dc 0  ac 0  portnum 3  z0 50
vport4  pa_in_n  0  dc 0  ac 0  portnum 4  z0 50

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
