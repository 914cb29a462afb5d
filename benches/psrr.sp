psrr: rejection of VDD ripple at RE, 100 Hz, in both forced modes
* VDD alone carries the ripple. VCM and VIN come from their own sources and stay still,
* so all of V(RE) at 100 Hz comes through the block. The figure is the lesser rejection
* of the two points at |V_cell| = 0.6 V.
.include $ROOT/benches/forced.inc

.control

* POSITIVE PATH, FORCED
alterparam mode1 = 0
alterparam mode0 = 3.3
alterparam vin = 1.05
reset
alter @vdd[acmag] = 1
ac lin 1 100 100
let psrr_pos_db = -vdb(re)
print psrr_pos_db
set psrr_pos = "$&psrr_pos_db"
destroy all

* NEGATIVE PATH, FORCED
alterparam mode1 = 3.3
alterparam mode0 = 0
alterparam vin = 2.25
reset
alter @vdd[acmag] = 1
ac lin 1 100 100
let psrr_neg_db = -vdb(re)
print psrr_neg_db

let psrr_db = min($psrr_pos, psrr_neg_db)
print psrr_db
.endc
.end
