# hand-made lone n-well ring
set matched {}
set terminal gate
set dummy {}
