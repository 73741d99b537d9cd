Ondavo differential and common-mode S-parameters, 1 to 200 GHz
* ------------------------------------------------------------------------------
* sparam.sp    Mixed-mode S-parameters of the woken macro
* ------------------------------------------------------------------------------

.include $ROOT/spice/ondavo.spice
.include $ROOT/benches/host.spice

* ------------------------------------------------------------------------------
* Supplies and host
* ------------------------------------------------------------------------------

vsupply  supply  0  {vdd}
rsupply  supply  vcc  0.1
vlogic   vddl  0  {vddl}

* Scale of the inductance estimates and the DC loss estimate of the matching
* inductors, both set by the decap runs through --at
.param est_scale_used = {est_scale}
.param ind_rdc_used   = {ind_rdc}
xiref    iref  vcc  0  host_iref

* Absolute tolerances a hundred times the defaults (100 pA, 100 uV), because
* gmin stepping of the operating point fails at fast and 125 C with the
* defaults, and at slow process and 125 C with ten times them on some trim leg
* lengths (design notes 5.11)
.option abstol=1e-10 vntol=1e-4

* ------------------------------------------------------------------------------
* Macro, woken, trim codes at zero
* ------------------------------------------------------------------------------

xdut rfin_p rfin_n rfout_p rfout_n iref vddl vddl
+    0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n vcc vddl 0 ondavo

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* The macro blocks DC at all four pins, so the ports carry none.

vport1  rfin_p   0  dc 0 ac 1  portnum 1  z0 50
vport2  rfin_n   0  dc 0 ac 0  portnum 2  z0 50
vport3  rfout_p  0  dc 0 ac 0  portnum 3  z0 50
vport4  rfout_n  0  dc 0 ac 0  portnum 4  z0 50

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
wrdata sparam.dat sdd11_re sdd11_im sdd21_re sdd21_im sdd12_re sdd12_im sdd22_re sdd22_im scc11_re scc11_im scc21_re scc21_im scc12_re scc12_im scc22_re scc22_im
.endc

.end
