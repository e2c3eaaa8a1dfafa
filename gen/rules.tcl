# sky130A rule values in um, under the PDK rule name (mv values where a rule has them).
# capm.11 is magic's value; the kit's klayout deck asks 0.5

namespace eval oshmatch {
    variable rules
    array set rules {
        grid          0.005

        difftap.2     0.42
        difftap.3     0.27
        difftap.14    0.29
        difftap.15a   0.30
        difftap.15b   0.37
        difftap.19    0.33
        difftap.8     0.33

        poly.2        0.21
        poly.4        0.075
        poly.5        0.055
        poly.7        0.25
        poly.8        0.13
        poly.13       0.50

        licon.1       0.17
        licon.2       0.17
        licon.5a      0.04
        licon.5c      0.06
        licon.7       0.12
        licon.8       0.05
        licon.8a      0.08
        licon.9       0.235
        licon.11      0.055
        licon.14      0.19
        licon.1c      2.0

        li.1          0.17
        li.3          0.17
        li.5          0.08

        ct.1          0.17
        ct.2          0.19
        met1.4        0.03
        met1.5        0.06
        met1.1        0.14
        met1.2        0.14

        via.1a        0.15
        via.4a        0.055
        via.5a        0.085
        met2.1        0.14
        met2.2        0.14
        met2.5        0.085

        via2.1a       0.20
        via2.4        0.04

        met3.3d       0.40

        via3.1        0.20
        via3.4        0.06
        via3.5        0.065

        capm.1        1.00
        capm.2b       1.20
        capm.3        0.14
        capm.4        0.14
        capm.11       1.34

        nwell.1       0.84
        nwell.2a      1.27
    }
}

proc oshmatch::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "rule $name is not defined in gen/rules.tcl"
    }
    return $rules($name)
}
