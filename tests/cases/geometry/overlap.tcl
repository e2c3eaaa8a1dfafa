# hand-made two-row pair, the upper row drawn 0.02 um into the lower and
# short of its right dummy
set matched {A GA B GB}
set terminal gate
set dummy VSUB
