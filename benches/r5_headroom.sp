Headroom of gm1 to gm4 at the peaks of n1 and n2: V_DS - (V_P - V_S) - 3 Ut
.include ../spice/osc_core.sp

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcmi 0 0.8
Ren eni en 1k
Ven eni 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* PEAK LEVELS
* The node voltages are forced through 100 Ohm and stepped by alter in the control section.
Vn1p n1ps 0 0.8
Vn1n n1ns 0 0.8
Vn2p n2ps 0 0.8
Vn2n n2ns 0 0.8

* CORE WITH THE STEERING AT BALANCE
* gm3 and the gm4 pair each take one 2.5 uA unit of the bias cell
Xbiasb en ib1b ib2b agcb igm4b igm3b slb vdd 0 bias
XLagcb agcb agcb 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLslb slb slb 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcmb vcmi vcmb 10k
Xbal n1pb n1nb n2pb n2nb vcmb lo lo lo lo lo lo hi ib1b ib2b igm3b igm4b en vdd 0 osc_core
R1pb n1ps n1pb 100
R1nb n1ns n1nb 100
R2pb n2ps n2pb 100
R2nb n2ns n2nb 100

* CORE AT FULL STEERING
* the whole of ibagc into the gm4 pair, gm3 off
Xbiasf en ib1f ib2f igm4f pdf intf slf vdd 0 bias
XLpdf pdf pdf 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLintf intf intf 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLslf slf slf 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcmf vcmi vcmf 10k
Xfull n1pf n1nf n2pf n2nf vcmf lo lo lo lo lo lo hi ib1f ib2f 0 igm4f en vdd 0 osc_core
R1pf n1ps n1pf 100
R1nf n1ns n1nf 100
R2pf n2ps n2pf 100
R2nf n2ns n2nf 100

* INTEGRATOR AT THE SETTLED POINT
* pk is tied to rep, where the loop holds it, and rep comes from a detector on vamp. The steering
* outputs go into diodes like the ota_agc inputs.
Vamp vampi 0 0.925
Ramp vampi vamp 10k
Rcmi vcmi vcmi2 10k
Xbiasi en ib1i ib2i agci pdi inti sli vdd 0 bias
XLb1i ib1i ib1i 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLb2i ib2i ib2i 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLsli sli sli 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpdi vcmi2 vcmi2 vcmi2 vamp pki repi reli rdypdi pdi en vdd 0 peak_detector
Xint repi repi reli rdypdi agci g3i g4i inti en vdd 0 agc_integrator
XLg3i g3i g3i 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLg4i g4i g4i 0 0 sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cpki pki 0 70f

.options method=gear reltol=1e-4

.control
set num_threads=1

* STATES
* Each peak carries 3 sigma of its node's DC offset on both sides (6 mV on n2, 10 mV
* on n1), twice the differential share. States 0 and 1 put n2 at its peak and n1 at vcm
* (gm1 inputs, gm2 outputs, gm3 and gm4, whose conducting input has its drain in antiphase),
* states 2 and 3 the reverse.
let p1 = vector(4)*0 + 0.8
let n1 = vector(4)*0 + 0.8
let p2 = vector(4)*0 + 0.8
let n2 = vector(4)*0 + 0.8
let p2[0] = 0.931
let n2[0] = 0.669
let p2[1] = 0.669
let n2[1] = 0.931
let p1[2] = 0.935
let n1[2] = 0.665
let p1[3] = 0.665
let n1[3] = 0.935

* The running minima live in the const plot, because every op opens a plot of its own.
* Each margin is V_DS - (V_P - V_S) with V_P - V_S = V_GT/n and n = 1 + gmb/gm, floored at
* zero in weak inversion. PSP's vdss already holds about 4 Ut there, so vds - vdss is
* printed beside it without the 3 Ut.
set cells = ( xgm1 xgm2 xgm3 xgm4a xgm4b )
foreach cell $cells
  let seen_{$cell} = 0
  foreach group in tail load
    let {$group}_{$cell} = 10
    let psp_{$group}_{$cell} = 10
  end
end

let state = 0
while state < 4
  let level = p1[state]
  alter vn1p dc = $&level
  let level = n1[state]
  alter vn1n dc = $&level
  let level = p2[state]
  alter vn2p dc = $&level
  let level = n2[state]
  alter vn2n dc = $&level
  op
  setplot const

  * gm3 carries no current at full steering, so it is judged at balance alone
  foreach core xbal xfull
    strcmp steered $core xfull
    foreach cell $cells
      strcmp unbiased $cell xgm3
      if $steered ne 0 or $unbiased ne 0
        let seen_{$cell} = seen_{$cell} + 1
        foreach device xminp xminn
          set path = n.{$core}.{$cell}.{$device}.nsg13_lv_nmos
          let pinch = max(0, @{$path}[vgt]/(1 + @{$path}[gmb]/@{$path}[gm]))
          let in_{$cell} = min(in_{$cell}, @{$path}[vds] - pinch)
          let psp_in_{$cell} = min(psp_in_{$cell}, @{$path}[vds] - @{$path}[vdss])
        end
        foreach device xmtailp xmtailn
          set path = n.{$core}.{$cell}.{$device}.nsg13_lv_nmos
          let pinch = max(0, @{$path}[vgt]/(1 + @{$path}[gmb]/@{$path}[gm]))
          let tail_{$cell} = min(tail_{$cell}, @{$path}[vds] - pinch)
          let psp_tail_{$cell} = min(psp_tail_{$cell}, @{$path}[vds] - @{$path}[vdss])
        end
        * the ota_agc cells have no CMFB loads
        set loads = ( xmloadp xmloadn )
        strcmp first $cell xgm1
        strcmp second $cell xgm2
        if $first eq 0 or $second eq 0
          set loads = ( xmloadp xmloadn xmcmp xmcmn )
        end
        foreach device $loads
          set path = n.{$core}.{$cell}.{$device}.nsg13_lv_pmos
          let pinch = max(0, @{$path}[vgt]/(1 + @{$path}[gmb]/@{$path}[gm]))
          let load_{$cell} = min(load_{$cell}, @{$path}[vds] - pinch)
          let psp_load_{$cell} = min(psp_load_{$cell}, @{$path}[vds] - @{$path}[vdss])
        end
      end
    end
  end
  let state = state + 1
end
let kelvin = @n.xbal.xgm1.xminp.nsg13_lv_nmos[tk]

* INTEGRATOR TAIL
* read once, from the last state; the integrator does not see n1 and n2
set path = n.xint.xmtail.nsg13_lv_nmos
let pinch = max(0, @{$path}[vgt]/(1 + @{$path}[gmb]/@{$path}[gm]))
let tail_integrator = @{$path}[vds] - pinch
let psp_tail_integrator = @{$path}[vds] - @{$path}[vdss]
let released = @n.xint.xmtsw.nsg13_lv_nmos[vgs] > 0.5

* FIGURES
* PSP gives vds, vgt and vdss of a PMOS as magnitudes, so one formula serves both types.
let three_ut = 3*boltz*kelvin/echarge
foreach cell $cells
  if seen_$cell = 0
    echo $cell was never read
    let in_{$cell} = -1
    let tail_{$cell} = -1
    let load_{$cell} = -1
    let psp_in_{$cell} = -1
    let psp_tail_{$cell} = -1
    let psp_load_{$cell} = -1
  end
  foreach group in tail load
    echo $cell $group
    let headroom_mv = 1000*({$group}_{$cell} - three_ut)
    let vdss_margin_mv = 1000*psp_{$group}_{$cell}
    print headroom_mv
    print vdss_margin_mv
  end
end

* qb low, a start latch that never released, leaves the tail switched off, so its margin is not read.
echo integrator tail
if released
  let headroom_mv = 1000*(tail_integrator - three_ut)
  let vdss_margin_mv = 1000*psp_tail_integrator
else
  echo the start latch of the integrator did not release
  let headroom_mv = -1000
  let vdss_margin_mv = -1000
end
print headroom_mv
print vdss_margin_mv
.endc
.end
