# Model bench lock search reached only 0.1 V from mid-range

The model bench read each band at mid-range and 0.1 V either side, and took the lock voltage only between those points. A band whose 4.0 GHz lay farther inside the vtune window counted as not locking, and the bench then stepped the band up whatever the side. At ss_cold the band search ends on band 12, which reaches 4.0 GHz at about 0.670 V, inside the window (0.399 to 0.741 V) but just beyond mid-range plus 0.1 V (band 12 read 3.99998 GHz at 0.670 V). The bench stepped to band 13, whose 4.0 GHz lies below 0.47 V, and then to band 14, and failed. The logic would have kept band 12. The window's lowest and highest gains were also extrapolated from the parabola through the three points, 0.07 to 0.09 V beyond the outer point at each end. At ss they read 156 to 229 MHz/V, where the points across the window read 94 to 206 MHz/V.

The bench now reads each band at five points spread evenly over the window, mid-range among them, and takes the lock voltage anywhere between them. A band whose 4.0 GHz lies outside the window is stepped toward it, up where every point is below 4.0 GHz and down where every point is above, as the window check does, and never past band 0 or 15. The gain at any voltage comes from the parabola through the three points nearest it, so the window's two ends are read inside the measured span. The window's lowest and highest gains are taken over 17 voltages across it and at the lock point.
