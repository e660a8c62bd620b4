M1's unit alone: least noise figure over a grid of source impedances at 2 and 4.2 GHz, schematic
.options sparse
.param fingers = 20
.param density_ua_um = 22.3
.param vds_bias = 0.33

Vdd vdd 0 {vdd}

* source: noiseless resistance and an ideal series inductor, swept in the control block
Vsrc src 0 dc 0.6 ac 1
Rsrc src mid 50 noisy=0
Lsrc mid gate 10n
XM1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w={5 * fingers} l=0.15 nf={fingers} ad={1.45 * fingers} as={1.45 * fingers} pd={10.58 * fingers} ps={10.58 * fingers}
Vdrain supply 0 {vds_bias}
Rsense supply drain 1 noisy=0
Vdensity density_value 0 {density_ua_um}
Vwidth width_value 0 {5 * fingers}

.control
* gate bias for the current density
let id_target = @vdensity[dc] * 1e-6 * @vwidth[dc]
dc vsrc 0.3 1.2 0.001
let id = (v(supply) - v(drain)) / 1
meas dc vgs_bias when id=id_target
alter vsrc dc = $&vgs_bias
echo "vgs_v = $&vgs_bias"

* grid: 16 resistances from 10 to 1000 ohm and 16 inductances from 1 to 100 nH, both geometric;
* loop state lives in the const plot because each noise run is destroyed after it is read
setplot const
let best_2g = 1e3
let best_4g2 = 1e3
let rs_2g = 0
let ls_2g = 0
let rs_4g2 = 0
let ls_4g2 = 0
let i = 0
while i < 16
  let rs = 10 * 10 ^ (2 * i / 15)
  alter rsrc = $&rs
  let j = 0
  while j < 16
    let ls = 1e-9 * 10 ^ (2 * j / 15)
    alter lsrc = $&ls
    noise v(drain) vsrc lin 12 2e9 4.2e9
    setplot previous
    let factor = 1 + inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * rs)

    * meas does not take a noise plot, so the two points are picked out by frequency
    let at_2g = abs(frequency - 2e9) lt 1e6
    let at_4g2 = abs(frequency - 4.2e9) lt 1e6
    if vecmax(at_2g) * vecmax(at_4g2) eq 0
      echo "error: the noise sweep holds no point at 2 or 4.2 GHz"
      quit 1
    end
    let factor_2g = vecmax(factor * at_2g)
    let factor_4g2 = vecmax(factor * at_4g2)

    if factor_2g lt best_2g
      let const.best_2g = factor_2g
      let const.rs_2g = rs
      let const.ls_2g = ls
    end
    if factor_4g2 lt best_4g2
      let const.best_4g2 = factor_4g2
      let const.rs_4g2 = rs
      let const.ls_4g2 = ls
    end
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
let nfmin_2g = 10 * log10(best_2g)
let nfmin_4g2 = 10 * log10(best_4g2)
echo "nfmin_2g_db = $&nfmin_2g"
echo "nfmin_4g2_db = $&nfmin_4g2"
let ls_2g_nh = ls_2g * 1e9
let ls_4g2_nh = ls_4g2 * 1e9
echo "rs_opt_2g_ohm = $&rs_2g"
echo "ls_opt_2g_nh = $&ls_2g_nh"
echo "rs_opt_4g2_ohm = $&rs_4g2"
echo "ls_opt_4g2_nh = $&ls_4g2_nh"
.endc
.end
