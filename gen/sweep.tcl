# parameter sets of every generator: the only source of the cell list

namespace eval oshmatch {
    variable sweep {
        pair {-type n -w 1 -l 0.5 -fingers 2}
        pair {-type n -w 4 -l 2 -fingers 4}
        pair {-type p -w 1 -l 0.5 -fingers 2}
        pair {-type p -w 4 -l 2 -fingers 4 -body source}
        pair {-type n -w 0.42 -l 0.5 -fingers 2 -dummies 2}
        pair {-type p -w 5 -l 1 -fingers 6}
        pair {-type p -w 0.955 -l 3.345 -fingers 2}
        pair {-pattern cc2d -type n -w 0.42 -l 0.5 -fingers 2}
        pair {-pattern cc2d -type n -w 1 -l 0.5 -fingers 4 -dummies 2}
        pair {-pattern cc2d -type p -w 2 -l 1 -fingers 4 -body source}
        pair {-pattern cc2d -type n -w 10 -l 1 -fingers 10}
        pair {-pattern cc2d -type p -w 10 -l 1 -fingers 20}
        mirror {-type n -w 2 -l 1 -ratio {1 1}}
        mirror {-type n -w 2 -l 2 -ratio {1 4}}
        mirror {-type p -w 2 -l 1 -ratio {1 3}}
        mirror {-type p -w 4 -l 1 -ratio {1 2 8} -body source}
        mirror {-type n -w 1 -l 0.5 -ratio {4 4} -rows 2 -dummies 2}
        mirror {-type p -w 2 -l 0.5 -ratio {2 4}}
        mirror {-type p -w 1.5 -l 3 -ratio {4 8} -rows 4 -dummies 2}
        resarray {-width 1.41 -l 7.5 -groups {8 8}}
        resarray {-width 0.69 -l 3.5 -groups {1 4}}
        resarray {-width 1.41 -l 6.26 -groups {8 4 2 1 1} -wiring chain -half 1}
        resarray {-width 5.73 -l 10 -groups {1 2}}
        resarray {-width 2.85 -l 5 -groups {4 4} -rows 2}
        resarray {-width 5.73 -l 2.81 -groups {2 1 8 1} -half 1}
        resarray {-width 2.85 -l 17.17 -groups {8 6 3 8 8} -wiring chain -half 1}
        caparray {-w 1 -l 1 -groups {2 2}}
        caparray {-w 10 -l 10 -groups {4 4}}
        caparray {-w 4 -l 4 -groups {1 2 4 8} -half 1}
        caparray {-w 6 -l 6 -groups {8 8}}
        caparray {-w 3 -l 7 -groups {1 3} -half 1}
        caparray {-w 5 -l 5 -groups {2 3 2} -half 1 -dummies 2}
        ring {-type ptap -w 2 -h 2}
        ring {-type ptap -w 6 -h 3}
        ring {-type ptap -w 20 -h 12}
        ring {-type ptap -w 12 -h 40 -pitch 0.5}
        ring {-type nwell -w 2 -h 2}
        ring {-type nwell -w 8 -h 4}
        ring {-type nwell -w 20 -h 12}
        ring {-type nwell -w 30 -h 6 -width 0.6}
    }
}

proc oshmatch::sweep_name {generator arguments} {
    switch -- $generator {
        pair {
            set o [options pair [pair_defaults] $arguments]
            return [pair_name $o]
        }
        mirror {
            return [mirror_name [options mirror [mirror_defaults] $arguments]]
        }
        resarray {
            return [resarray_name [options resarray [resarray_defaults] $arguments]]
        }
        caparray {
            return [caparray_name [options caparray [caparray_defaults] $arguments]]
        }
        ring {
            variable ring_width
            variable ring_pitch
            set o [options ring [dict create type "" w "" h "" width $ring_width pitch $ring_pitch] $arguments]
            dict with o {}
            return [ring_name $type $w $h $width $pitch]
        }
    }
    error "sweep: unknown generator $generator"
}

# {name options ..} of every set of a generator that has a defaults proc
proc oshmatch::sweep_sets {generator} {
    variable sweep
    set sets {}
    foreach {kind arguments} $sweep {
        if {$kind eq $generator} {
            set o [options $generator [${generator}_defaults] $arguments]
            lappend sets [${generator}_name $o] $o
        }
    }
    return $sets
}

# cells of one generator, or of all
proc oshmatch::sweep_cells {{generator *}} {
    variable sweep
    set names {}
    foreach {kind arguments} $sweep {
        if {[string match $generator $kind]} {
            lappend names [sweep_name $kind $arguments]
        }
    }
    return $names
}
