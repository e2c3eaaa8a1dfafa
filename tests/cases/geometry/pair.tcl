# hand-made two-row pair, D A B B A D below and D B A A B D above
set matched {A GA B GB}
set terminal gate
set dummy VSUB
