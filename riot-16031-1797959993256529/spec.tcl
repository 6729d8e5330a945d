set spec {kit ihp-sg13g2
