* A trim curve without code 5, for the bench tests: the include that char/trim_curve.py writes for a straight line of 53 mV, less one code.
* The trim curve of the offset bench's calibration: trip point (mV) at each code from -31 to 31.
.control
setplot const
compose trim_curve_code values (-31) (-30) (-29) (-28) (-27) (-26) (-25) (-24) (-23) (-22) (-21) (-20) (-19) (-18) (-17) (-16) (-15) (-14) (-13) (-12) (-11) (-10) (-9) (-8) (-7) (-6) (-5) (-4) (-3) (-2) (-1) 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
compose trim_curve_mv values (-53.0000) (-51.2903) (-49.5806) (-47.8710) (-46.1613) (-44.4516) (-42.7419) (-41.0323) (-39.3226) (-37.6129) (-35.9032) (-34.1935) (-32.4839) (-30.7742) (-29.0645) (-27.3548) (-25.6452) (-23.9355) (-22.2258) (-20.5161) (-18.8065) (-17.0968) (-15.3871) (-13.6774) (-11.9677) (-10.2581) (-8.5484) (-6.8387) (-5.1290) (-3.4194) (-1.7097) 0.0000 1.7097 3.4194 5.1290 6.8387 10.2581 11.9677 13.6774 15.3871 17.0968 18.8065 20.5161 22.2258 23.9355 25.6452 27.3548 29.0645 30.7742 32.4839 34.1935 35.9032 37.6129 39.3226 41.0323 42.7419 44.4516 46.1613 47.8710 49.5806 51.2903 53.0000
.endc
