* ------------------------------------------------------------------------------
* ondavo.spice    Ondavo PA driver macro, top level
* ------------------------------------------------------------------------------

* Scale of every inductance estimate, 0 and 2 in the decap runs. The matching
* cells read ldec_scale for their supply decap estimates.
.param est_scale=1
.param ldec_scale={est_scale}

.subckt ondavo rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+ trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+ sense_drv_p sense_drv_n sense_pa_p sense_pa_n
+ vcc vddl gnd

* ------------------------------------------------------------------------------
* Enable level shifters
* ------------------------------------------------------------------------------

xls_bias  en_bias  en_bias_hv  en_bias_hvb  vcc vddl gnd  level_shifter
xls_cas   en_cas   en_cas_hv   en_cas_hvb   vcc vddl gnd  level_shifter

* ------------------------------------------------------------------------------
* Bias and clamps
* ------------------------------------------------------------------------------
xbias   iref pdcas cas_on vb_drv_p vb_drv_n vb_pa_p vb_pa_n vcas_drv vcas_pa
+       vhelp_pa follow_drv_p follow_drv_n follow_pa_p follow_pa_n mirror_gate
+       ref_ground vcc gnd                                               bias
xclamp  en_bias_hv en_cas_hv pd pdcas cas_on vb_drv_p vb_drv_n vb_pa_p vb_pa_n
+       vcas_drv vcas_pa vhelp_pa follow_drv_p follow_drv_n follow_pa_p
+       follow_pa_n mirror_gate ref_ground vcc gnd                       clamp

* ------------------------------------------------------------------------------
* Arm trim
* ------------------------------------------------------------------------------
* The legs sink from the filtered arm lines outside the bias loops. Sign 0 trims
* the p arm down, sign 1 the n arm.

xtrim   trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+       trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+       vb_drv_p vb_drv_n vb_pa_p vb_pa_n mirror_gate vcc vddl gnd         trim

* ------------------------------------------------------------------------------
* Amplifier chain
* ------------------------------------------------------------------------------

xmatch_in   rfin_p rfin_n drv_in_p drv_in_n gnd                            match_in
xdriver     drv_in_p drv_in_n drv_out_p drv_out_n cb_drv_p cb_drv_n
+           plate_gnd_drv emitter_drv_p emitter_drv_n vb_drv_p vb_drv_n
+           vcas_drv pd pdcas gnd                                          driver
xmatch_mid  drv_out_p drv_out_n pa_in_p pa_in_n sense_drv_p sense_drv_n
+           vcc gnd                                                        match_mid
xpa         pa_in_p pa_in_n pa_out_p pa_out_n cb_pa_p cb_pa_n cb_lower_pa_p
+           cb_lower_pa_n plate_gnd_pa plate_gnd_lower_pa emitter_pa_p
+           emitter_pa_n vb_pa_p vb_pa_n follow_pa_p follow_pa_n vcas_pa
+           vhelp_pa pd pdcas vcc gnd                                      pa
xmatch_out  pa_out_p pa_out_n rfout_p rfout_n sense_pa_p sense_pa_n
+           vcc gnd                                                        match_out

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* RF nets are short abutted routes between the networks and the stages. Bias
* and enable nets run across the macro.

xw_drv_in_p   drv_in_p   gnd  cparasitic c=4f
xw_drv_in_n   drv_in_n   gnd  cparasitic c=4f
xw_drv_out_p  drv_out_p  gnd  cparasitic c=4f
xw_drv_out_n  drv_out_n  gnd  cparasitic c=4f
xw_pa_in_p    pa_in_p    gnd  cparasitic c=4f
xw_pa_in_n    pa_in_n    gnd  cparasitic c=4f
xw_pa_out_p   pa_out_p   gnd  cparasitic c=6f
xw_pa_out_n   pa_out_n   gnd  cparasitic c=6f
xw_vb_drv_p   vb_drv_p   gnd  cparasitic c=15f
xw_vb_drv_n   vb_drv_n   gnd  cparasitic c=15f
xw_vb_pa_p    vb_pa_p    gnd  cparasitic c=15f
xw_vb_pa_n    vb_pa_n    gnd  cparasitic c=15f
xw_vcas_drv   vcas_drv   gnd  cparasitic c=20f
xw_vcas_pa    vcas_pa    gnd  cparasitic c=20f
xw_vhelp_pa   vhelp_pa   gnd  cparasitic c=20f
xw_pd         pd         gnd  cparasitic c=20f
xw_pdcas      pdcas      gnd  cparasitic c=20f
xw_en_bias    en_bias_hv gnd  cparasitic c=10f
xw_en_cas     en_cas_hv  gnd  cparasitic c=10f
xw_iref       iref       gnd  cparasitic c=30f
xw_follow_pa_p follow_pa_p gnd  cparasitic c=15f
xw_follow_pa_n follow_pa_n gnd  cparasitic c=15f

* ------------------------------------------------------------------------------
* Inductance estimates
* ------------------------------------------------------------------------------
* Straps and via fields that no extraction returns, from their planned
* geometry by 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l in mm.

* CB base strap between the arms, 35 um by 5 um on TopMetal1
lstrap_pa   cb_pa_p   cb_pa_n   {est_scale*22p}
lstrap_drv  cb_drv_p  cb_drv_n  {est_scale*22p}

* Riser from each pa arm's upper CB base to its lower one, a 4 um TopMetal2
* strap (3 um thick) over the 22.9 um between the two base rail ends
lriser_pa_p  cb_pa_p  cb_lower_pa_p  {est_scale*10.9p}
lriser_pa_n  cb_pa_n  cb_lower_pa_n  {est_scale*10.9p}

* Plate return of each pa plate group, a via field from the 10 um by 5 um
* Metal5 head of its Rplate up to the TopMetal2 ground plane 8.14 um above.
* The driver's is a 10 um by 20 um Metal5 run from the plate row to a via
* field at each arm, 0.95 pH each and two in parallel.
lvia_pa        plate_gnd_pa        gnd  {est_scale*0.95p}
lvia_lower_pa  plate_gnd_lower_pa  gnd  {est_scale*0.95p}
lvia_drv       plate_gnd_drv       gnd  {est_scale*0.5p}

* CE emitter bus of each stage, split at the centre line. In pa the two arms'
* emitter sheets (Metal3 to Metal5, 3.53 um thick, 9.4 um wide) face each
* other with 20.35 um between emitter centroids, which gives 6.70 pH. The
* driver is planned the same way with two Nx=3 devices stacked in each arm
* under a 9.4 um sheet and 11.1 um between centroids, which gives 2.31 pH.
lemit_pa_p   emitter_pa_p   emitter_pa   {est_scale*3.35p}
lemit_pa_n   emitter_pa_n   emitter_pa   {est_scale*3.35p}
lemit_drv_p  emitter_drv_p  emitter_drv  {est_scale*1.16p}
lemit_drv_n  emitter_drv_n  emitter_drv  {est_scale*1.16p}

* Via field from each bus centre up to the TopMetal2 ground plane, 8.14 um
* above Metal5, filling the 5.55 um gap between the sheets (by 9.4 um in
* both stages). Only the common mode flows in it.
lvia_emit_pa   emitter_pa   gnd  {est_scale*0.95p}
lvia_emit_drv  emitter_drv  gnd  {est_scale*0.95p}

.ends ondavo
