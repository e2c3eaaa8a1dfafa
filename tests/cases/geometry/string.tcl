# hand-made chain TOP-MID-BOT of two segments of two units, D A B B A D
set matched {A {TOP MID} B {MID BOT}}
set terminal pins
set dummy VSUB
