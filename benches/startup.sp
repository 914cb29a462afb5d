startup: bias reference from VDD ramps and from power-down

.param ramp = 10u
.param supply_on = 0
.param pd_on = 0
.param release = 100u
.param vstart = {vdd * supply_on}
.param pd_high = {vdd * pd_on}

Vdd vdd 0 pwl(0 {vstart} {ramp} {vdd})
Vpd pd 0 pwl(0 {pd_high} {release} {pd_high} {release + 1u} 0)
Xdut pd iota icmp iret vcn vcp vdd 0 bias

* OTA, COMPARATOR AND RETURN MIRROR DIODES
Viota iota ota 0
Xota ota ota 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
Vicmp icmp cmp 0
Xcmp cmp cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
Xret iret iret 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

* CASCODE GATES
Cvcn vcn 0 3p
Cvcp vcp vdd 3p

* Gear integration is used because the trapezoidal rule left a slowly fading error of up
* to 16 % in the load currents after release.
.option method=gear

* The nodeset only places the conducting operating point. With VDD at 0 V or PD high
* the other runs have a single solution, so it does not steer them.
.nodeset v(xdut.nb)=0.75 v(xdut.pb)=2.1

* The reference is judged by the current it sources into the OTA's diode, a copy that
* exists at the ports of the extracted cell too. A start-up device left on shows as
* supply current above the conducting state's.

.control
* CONDUCTING STATE
alterparam supply_on = 1
reset
op
let conducting_ua = i(viota) * 1e6
let iota_ua = conducting_ua
let icmp_ua = i(vicmp) * 1e6
let vcn = v(vcn)
let vcp = v(vcp)
let idd_on_na = -i(vdd) * 1e9
print conducting_ua iota_ua icmp_ua vcn vcp
set conducting = $&conducting_ua
set idd_on = $&idd_on_na

* POWER-DOWN
alterparam pd_on = 1
reset
op
let pd_na = -i(vdd) * 1e9
let pd_iota_na = i(viota) * 1e9
let pd_icmp_na = i(vicmp) * 1e9
let pd_vcn = v(vcn)
let pd_vcp_drop = v(vdd) - v(vcp)
print pd_na pd_iota_na pd_icmp_na pd_vcn pd_vcp_drop

* RAMPS
* Every transient stops exactly 1 ms after its ramp or release, so its last point is
* the one judged.
alterparam supply_on = 0
alterparam pd_on = 0
set ratios = ( )
set injected = ( )
foreach ramp_time 10u 10m
  alterparam ramp = $ramp_time
  reset
  let stop = $ramp_time + 1m
  let most = $ramp_time / 200
  tran 1u $&stop 0 $&most
  let last = length(time) - 1
  let iref = i(viota)
  let ratio = iref[last] * 1e6 / $conducting
  let supply = -i(vdd)
  let inject = supply[last] * 1e9 - $idd_on
  set ratios = ( $ratios $&ratio )
  set injected = ( $injected $&inject )
end
let ramp_10us_ratio = $ratios[1]
let ramp_10ms_ratio = $ratios[2]
print ramp_10us_ratio ramp_10ms_ratio
let bias_ratio = ramp_10us_ratio
if ramp_10ms_ratio < bias_ratio
  let bias_ratio = ramp_10ms_ratio
end
print bias_ratio

* RELEASE FROM POWER-DOWN
alterparam ramp = 1u
alterparam supply_on = 1
alterparam pd_on = 1
reset
tran 1u 1.1m 0 1u
let last = length(time) - 1
let iref = i(viota)
let release_ratio = iref[last] * 1e6 / $conducting
let supply = -i(vdd)
let inject = supply[last] * 1e9 - $idd_on
set injected = ( $injected $&inject )
print release_ratio

* SUPPLY CURRENT ABOVE THE CONDUCTING STATE AFTER EACH TRANSIENT
let startup_na = 0
foreach value $injected
  if abs($value) > abs(startup_na)
    let startup_na = $value
  end
end
print startup_na
.endc

.end
