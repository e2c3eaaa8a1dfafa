# hand-made row of three groups, D A B C C B A D, the left dummy on DA
set matched {A GA B GB C GC}
set terminal gate
set dummy VNW
