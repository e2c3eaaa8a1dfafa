# type w l role, in um; a held_out geometry never reaches the fit
set geometries {
    n 0.42 0.5 fit
    n 1    0.5 fit
    n 1    1   fit
    n 2    2   fit
    n 4    2   fit
    n 8    4   fit
    n 6    0.6 held_out
    p 0.42 0.5 fit
    p 1    0.5 fit
    p 1    1   fit
    p 2    2   fit
    p 4    2   fit
    p 8    4   fit
    p 6    0.6 held_out
    r 0.69 2   fit
    r 0.69 16  fit
    r 1.41 2   fit
    r 1.41 8   fit
    r 1.41 32  fit
    r 2.85 4   fit
    r 2.85 16  fit
    r 5.73 8   fit
    r 5.73 20  fit
    r 2.85 8   held_out
}

# the pairs that the sizing procs size from the committed constants for the
# budgets that make gives: one of each MOS type at this L (um), and one
# resistor at this width (um)
set sized_length 1
set sized_width 1.41

# volts across each resistor
set across 1.0

# drain volts from the source (magnitude, the pfet decks use the negative),
# and the gate points on either side of the steepest point of sqrt(Id)
set drain 1.65
set gate_offset 0.02

# more pairs a deck and the run time grows faster than the count
set deck_pairs 250
