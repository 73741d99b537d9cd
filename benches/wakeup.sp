Ondavo wake-up by the power sequencer after power-down
* ------------------------------------------------------------------------------
* wakeup.sp    Sequencer wake-up, PA current settling and ready
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice
.include $ROOT/benches/sequencer.spice

.param vdd=2.5 vddl=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and host
* ------------------------------------------------------------------------------

vsupply   host_vcc  0  pwl(0 0 100n {vdd})
rsupply   host_vcc  vcc  0.1
vlogic    vddl      0  {vddl}

xiref     iref  vcc  0  host_iref
xsource   rfin_p  rfin_n  env  0  host_rfsource
venv      env  0  0
xload     rfout_p  rfout_n  0  host_load

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------
* Rising clock edges fall at 5 ns + k 10 ns. en leaves the host 0.5 ns after
* the edge at 595 ns, as from a host register, so en_bias rises at 605 ns,
* en_cas at 625 ns and ready at 685 ns.

vclk_src  clk_src  0  pulse(0 {vddl} 4.95n 100p 100p 4.9n 10n)
vrst_src  rst_src  0  pwl(0 0 200n 0 200.1n {vddl})
ven_src   en_src   0  pwl(0 0 595.45n 0 595.55n {vddl})

xclk      clk    clk_src  vddl  0  host_drive
xrst      rst_n  rst_src  vddl  0  host_drive
xen       en     en_src   vddl  0  host_drive

* ------------------------------------------------------------------------------
* Sequencer and macro
* ------------------------------------------------------------------------------

xseq  clk rst_n en  0 0 0 0 0  0 0 0 0 0
+     en_bias en_cas ready
+     trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+     trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+     vddl 0  sequencer

xdut  rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+     trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+     trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+     sense_drv_p sense_drv_n sense_pa_p sense_pa_n
+     vcc vddl 0  ondavo

* ------------------------------------------------------------------------------
* Run and data
* ------------------------------------------------------------------------------
* The PA collector current is read in the two shunt feed inductors of
* match_out. Its series capacitors block DC, so the feeds carry the whole
* collector current of each arm, and match_out stays a schematic when the PA
* is drawn.

.control
set num_threads=1
save v(en) v(ready) l.xdut.xmatch_out.xlfeedp.lcoil#branch l.xdut.xmatch_out.xlfeedn.lcoil#branch
tran 0.1n 1.1u 0 1n

let ipa = l.xdut.xmatch_out.xlfeedp.lcoil#branch + l.xdut.xmatch_out.xlfeedn.lcoil#branch
let en = v(en)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en ipa ready
.endc

.end
