* Glucose sensor cell: 1 mm2 working electrode, 10 mm2 counter electrode, 0.36 uF/mm2
.subckt glucose_cell CE RE WE
Rc CE RE 10
Cc CE RE 3.6u
Rw RE WE 1meg
Cw RE WE 0.36u
.ends glucose_cell
