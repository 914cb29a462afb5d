ota: open-loop gain, bandwidth and transconductance in both steering states

* A DC servo moves INN until OUT sits at vop. Its 1e9 s time constant keeps the
* loop open from 1 Hz up, so every AC figure below is open loop. The servo is
* limited to 0.2 V either side of vcm because an unbounded one let the operating
* point settle with INN hundreds of volts away at ss_cold.

.param pol = 3.3
.param pd = 0
.param vcm = 1.05
.param vop = 0.8
.param kservo = 100

* IBIAS has its own supply so that i(Vdd) is the OTA's current alone.
Vdd vdd 0 {vdd}
Vsup sup 0 {vdd}
Ibias sup ibias 1u
Vpol pol 0 {pol}
Vpd pd 0 {pd}

Vcm cm 0 {vcm}
Vin inp cm dc 0 ac 1
Binn inn cm v = 0.2 * tanh(v(servo) / 0.2)
Xdut inp inn out pol pd ibias vdd 0 ota
Vsense out load 0
Cout load 0 11p

* DC SERVO
Vop op 0 {vop}
Eerr err 0 out op {kservo}
Rlp err servo 1e9
Clp servo 0 1

.control
set gains = ( )
set nominals = ( )
set gms = ( )
set gbws = ( )
set poles = ( )
set pms = ( )
set idds = ( )

foreach positive 1 0
  if $positive = 1
    set state = pos
    alterparam pol = 3.3
    set vop = 0.8
    set swing = ( 0.5 1.2 )
    set cms = ( 1.05 0.5 1.6 )
  else
    set state = neg
    alterparam pol = 0
    set vop = 2.5
    set swing = ( 2.1 2.8 )
    set cms = ( 2.2 1.7 2.65 )
  end

  * TRANSCONDUCTANCE OVER THE INPUT RANGE
  * Cout is raised to 1 F, an AC short at 1 Hz. The next reset restores it.
  alterparam vop = $vop
  set least = 1e9
  foreach cm $cms
    alterparam vcm = $cm
    reset
    alter Cout 1
    ac lin 1 1 1
    let gm_us = 1e6 * mag(i(vsense))
    set gms = ( $gms $&gm_us )
    if $cm = $cms[1]
      let gota_us_{$state} = gm_us
      print gota_us_{$state}
    end
    if gm_us < $least
      set least = "$&gm_us"
    end
    destroy all
  end
  let gota_min_us_{$state} = $least
  print gota_min_us_{$state}

  * GAIN OVER THE INPUT RANGE AND THE OUTPUT SWING
  * Point 1 is the nominal one, 2 and 3 the input range ends, 4 and 5 the swing ends.
  set point = 0
  foreach setting $cms $swing
    let point = $point + 1
    set point = "$&point"
    if $point < 4
      alterparam vcm = $setting
      alterparam vop = $vop
    else
      alterparam vcm = $cms[1]
      alterparam vop = $setting
    end
    reset
    op
    let offset_mv = 1000 * (v(inp) - v(inn))
    let idd = -1e6 * i(vdd)
    set offset = "$&offset_mv"
    set idd = "$&idd"
    ac dec 40 1 1e9
    let rel_db = vdb(out) - vdb(out)[0]
    let phase_deg = 180 / pi * cph(v(out))
    meas ac at_1hz find vdb(out) at = 1
    meas ac at_unity when vdb(out) = 0
    meas ac at_3db when rel_db = -3
    meas ac phase_unity find phase_deg when vdb(out) = 0
    let gain_db = at_1hz
    let gbw_mhz = 1e-6 * at_unity
    let pole_khz = 1e-3 * at_3db
    let pm_deg = 180 + phase_unity
    set gains = ( $gains $&gain_db )
    if $point = 1
      let gain_db_{$state} = gain_db
      let gbw_mhz_{$state} = gbw_mhz
      let pole_khz_{$state} = pole_khz
      let pm_ota_deg_{$state} = pm_deg
      let offset_mv_{$state} = $offset
      let idd_ua_{$state} = $idd
      print gain_db_{$state} gbw_mhz_{$state} pole_khz_{$state} pm_ota_deg_{$state}
      print offset_mv_{$state} idd_ua_{$state}
      set nominals = ( $nominals $&gain_db )
      set gbws = ( $gbws $&gbw_mhz )
      set poles = ( $poles $&pole_khz )
      set pms = ( $pms $&pm_deg )
      set idds = ( $idds $idd )
    else
      let gain_db_{$state}_{$point} = gain_db
      print gain_db_{$state}_{$point}
    end
    destroy all
  end
end

* POWER-DOWN
* OUT floats in power-down, so the servo is opened.
alterparam pd = 3.3
alterparam kservo = 0
reset
op
let idd_pd_na = -1e9 * i(vdd)
print idd_pd_na

* SUMMARY
let gain_db = 1000
foreach value $nominals
  if $value < gain_db
    let gain_db = $value
  end
end
let gain_min_db = 1000
let gain_max_db = -1000
foreach value $gains
  if $value < gain_min_db
    let gain_min_db = $value
  end
  if $value > gain_max_db
    let gain_max_db = $value
  end
end
let gota_us = 1e9
foreach value $gms
  if $value < gota_us
    let gota_us = $value
  end
end
let gbw_mhz = 1e9
foreach value $gbws
  if $value < gbw_mhz
    let gbw_mhz = $value
  end
end
let pole_khz = 1e9
foreach value $poles
  if $value < pole_khz
    let pole_khz = $value
  end
end
let pm_ota_deg = 1000
foreach value $pms
  if $value < pm_ota_deg
    let pm_ota_deg = $value
  end
end
let idd_ua = 0
foreach value $idds
  if $value > idd_ua
    let idd_ua = $value
  end
end
print gain_db gain_min_db gain_max_db gota_us gbw_mhz pole_khz pm_ota_deg idd_ua
.endc
.end
