# hand-made 4 by 4 plates, A B over B A inside a ring of dummies
set matched {A A B B}
set terminal top
set dummy VSUB
