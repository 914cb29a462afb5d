.subckt path_pos G VC CE COPY VSS
Xmirror G VC CE COPY VSS mirror_n
.ends path_pos
