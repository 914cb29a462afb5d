copy: copy error at 100 nA on both paths, for the mismatch rows at the cold corners
* The copy error is largest at 100 nA, the bottom of the band, where g_m/I_D of the
* mirrors is highest (see the dc bench, which sweeps the band). Two points keep the 60
* mismatch runs of the cold corners short.
* The block with its paths forced through MODE, the cell and the ammeters.
.include $ROOT/benches/forced.inc

.control
let copy_pos_100n_pct = 0
let copy_neg_100n_pct = 0
alterparam mode1 = 0
alterparam mode0 = 3.3
alterparam vin = 1.55
reset
op
let iwe = abs(i(vwe))
let copy_pos_100n_pct = 100 * (i(vam) - iwe) / iwe
destroy all

alterparam mode1 = 3.3
alterparam mode0 = 0
alterparam vin = 1.75
reset
op
let iwe = abs(i(vwe))
let copy_neg_100n_pct = 100 * (i(vam) - iwe) / iwe
destroy all

let copy_error_pct = max(abs(copy_pos_100n_pct), abs(copy_neg_100n_pct))
print copy_pos_100n_pct copy_neg_100n_pct copy_error_pct
.endc
.end
