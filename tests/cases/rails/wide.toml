# A row of 4 um column pitch, 1 um sites and 1 um tap columns, so the gap is 3 um, with one point
# strap of each net in the pitch. The cell is 6 um wide and draws from each rail at one column,
# 1.4 um from its left edge.

[row]
column_pitch = 4.0
site_width = 1.0
tap_width = 1.0

[[strap]]
net = "VSS"
left = 0.5
right = 0.5

[[strap]]
net = "VDD"
left = 2.5
right = 2.5

[cell]
name = "wide"
width = 6.0
output = "Y"

[cell.drawing]
VSS = [1.4]
VDD = [1.4]
