# Writes rm.spice: R_M as 28 res_high_po strips of 0.35/35 um in series, about 1 MOhm.
strips = 28
lines = ["* R_M, written by cells/rm.py", ".subckt rm RM VSS"]
previous = "RM"
for k in range(1, strips + 1):
    following = "VSS" if k == strips else f"j{k}"
    lines.append(f"XR{k} {previous} {following} VSS sky130_fd_pr__res_high_po w=0.35 l=35")
    previous = following
lines.append(".ends rm")
with open(__file__.replace(".py", ".spice"), "w") as handle:
    handle.write("\n".join(lines) + "\n")
