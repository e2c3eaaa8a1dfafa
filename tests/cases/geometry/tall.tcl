# hand-made two-row pair, one tall dummy at the left of both rows and the
# right dummy of the upper row missing
set matched {A GA B GB}
set terminal gate
set dummy VSUB
