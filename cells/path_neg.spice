.subckt path_neg G VC CE IOUT VDD
Xmirror G VC CE IOUT VDD mirror_p
.ends path_neg
