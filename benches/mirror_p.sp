mirror_p: copy error and output resistance

* Mirror image of the mirror_n bench. The input current is sunk from IN, and the cascode
* replica hangs from VDD on vrs.

* Tighten reltol because at the default the DC solution wanders by about 1e-6 of the
* current from step to step, and the derivative then shows false dips in rout.
.option reltol=1e-5

.param iin = 1u
Vdd vdd 0 {vdd}
Iin in 0 {iin}
Xdut in vc in out vdd mirror_p

* CASCODE BIAS
Irep vc 0 {iin}
Xrep1 vc vc rs vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8
Xrep2 vc vc rs vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=8
Vrs vdd rs 0.25

Vout out 0 1.65

.control
set errors = ( )
foreach current 1e-6 1e-7
  alterparam iin = $current
  reset
  dc vout 0.65 2.65 0.01
  let iout = i(vout)
  let error = 100 * abs(iout / $current - 1)
  let worst = vecmax(error)
  set errors = ( $errors $&worst )
  let middle = 100

  if $current = 1e-6
    * least output resistance and where it falls
    let conductance = abs(deriv(iout))
    let rout_mohm = 1e-6 / vecmax(conductance)
    let point = 0
    while point < length(conductance)
      if conductance[point] = vecmax(conductance)
        let rout_out_v = v(out)[point]
      end
      let point = point + 1
    end
    let copy_1u_low_pct = 100 * (iout[0] / $current - 1)
    print rout_mohm
    print rout_out_v
    print copy_1u_low_pct
  else
    * The copy cascode sees its largest V_ds at OUT = 0.65 V here, so the rise is
    * taken from 1.65 V down to 0.65 V.
    let copy_100n_pct = 100 * (iout[middle] / $current - 1)
    let sub_rise_pct = 100 * (iout[0] - iout[middle]) / $current
    print copy_100n_pct
    print sub_rise_pct
  end
end

let error_pct = 0
foreach one $errors
  if $one > error_pct
    let error_pct = $one
  end
end
print error_pct
.endc
.end
