# Riot specification of the 125 kHz tuner: negres and the decision cell. In decision, the
# staircases are LA's single-ended peaks in V ("kept" decides its last frame 16 ms after the
# first), and weak_field holds LA's peaks above VDC at codes 0..7 at lfactor 1.15, tt and
# 0.5 uA (design review, U1).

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

    decision {
        vtgt 1.8
        hold_delay 0.5e-6
        dwell 32
        keep 16e-3
        follower {length 4 replica_width 1 peak_width 13.4}
        switch {1 1}
        reset {0.5 1}
        logic {1 1}
        decide_inverter {1 4}
        latch {tail {2 1} cross_p {4 1} cross_n {2 2} reset {2 2} load {4 4}}
        weights {shift 6 window {-1e-3 7e-3} steps 3}
        pair_length 2
        pair_finger 12
        offset {threshold 30e-3 memory 10e-3 pair_share 0.5}
        droop {sample 0.5e-3 keep 2e-3}
        ktc 0.1e-3
        cap_min 1e-12
        cap_width 30
        leak_corner {ss 85}
        memory_reference 1.3
        staircases {
            rising {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}
            falling {1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0}
            near_after {1.2 1.5 1.49 1.3 1.4 1.1 1.35 1.0}
            near_before {1.2 1.49 1.5 1.3 1.4 1.1 1.35 1.0}
            weak {0.8526 0.8626 0.8245 0.8149 0.8103 0.8081 0.8068 0.8055}
            kept {1.5 1.2 1.1 1.0 1.3 1.2 1.1 1.49}
        }
        weak_field {drive 0.5e-6 peaks {16.3e-3 19.4e-3 7.6e-3 4.6e-3 3.2e-3 2.5e-3 2.1e-3 1.7e-3}}
    }

    controller {
        unit {1 {0.5 1 2}}
        keeper {0.3 10}
        load_ff 200
        vdd_min 3.0
        edge_share 0.01
        ratio 4
        leak_corner {ff 85}
        leak_margin 10
        hold 3e-3
        tank_l 3.3e-3
        tank_rp 100e3
        settle_taus 1.8
        cost {device_cycle 2.5e-3 frame 2.4 others 144}
    }
}
