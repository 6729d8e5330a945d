# Riot specification of the 125 kHz tuner (negres for now)

set spec {
    kit ihp-sg13g2
    frequency 125e3
    vdc 0.8
    tables {corner tt temp 27}

    rin {
        centre 250e3
        min 200e3
        max 320e3
        floor 100e3
        bench {0.02 0.1 0.5 2.0}
        sweep {0.02 2.0 25}
        factors {0.89 1.11}
        margins {200e3 300e3}
    }

    pair {length 1 unit_width 1 rows 4 gm_id_share 0.85}

    tail {weights 3 gain 4 unit_width 1 length 4 switch {1 1} inverter {1 1}}

    vtoi {units 16 unit_width 1 length 2}

    detector {
        unit {1 2}
        bleed {1 10 2}
        pullup {1 10 2}
        divider {share 0.02 attenuation 0.92 width 25}
        hold {20 20}
        stray_ff 50
    }

    bias {
        current 0.4e-6
        ratio 8
        unit_width 2
        length 2
        stack_length 10
        startup {kick {4 4} sense {1 1} inject {1 1}}
    }

    resistor {width 0.5 segment 20 head_ohm 140}
}
