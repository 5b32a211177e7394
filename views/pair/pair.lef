VERSION 5.8 ; 
MACRO pair
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.900 BY 5.865 ;
    PIN da 
        PORT 
            LAYER Metal2 ;
                RECT 2.045 1.165 5.855 1.455 ; 
        END 
    END da 
    PIN db 
        PORT 
            LAYER Metal2 ;
                RECT 2.045 0.660 5.855 0.950 ; 
        END 
    END db 
    PIN ga 
        PORT 
            LAYER Metal2 ;
                RECT 2.485 4.410 5.415 4.700 ; 
        END 
    END ga 
    PIN gb 
        PORT 
            LAYER Metal2 ;
                RECT 2.485 4.915 5.415 5.205 ; 
        END 
    END gb 
    PIN s 
        PORT 
            LAYER Metal2 ;
                RECT 2.045 1.670 5.855 1.960 ; 
        END 
    END s 
    PIN vss 
        PORT 
            LAYER Metal1 ;
                RECT 0.050 0.050 7.850 0.350 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 2.110 2.260 2.270 4.220 ; 
            RECT 2.990 2.260 3.150 4.220 ; 
            RECT 3.870 2.260 4.030 4.220 ; 
            RECT 4.750 2.260 4.910 4.220 ; 
            RECT 5.630 2.260 5.790 4.220 ; 
            RECT 2.475 4.400 2.785 4.710 ; 
            RECT 3.355 4.400 3.665 4.710 ; 
            RECT 4.235 4.400 4.545 4.710 ; 
            RECT 5.115 4.400 5.425 4.710 ; 
            RECT 0.720 2.260 0.880 4.220 ; 
            RECT 1.600 2.260 1.760 4.220 ; 
            RECT 1.085 4.400 1.395 4.710 ; 
            RECT 6.140 2.260 6.300 4.220 ; 
            RECT 7.020 2.260 7.180 4.220 ; 
            RECT 6.505 4.400 6.815 4.710 ; 
            RECT 2.475 4.400 2.785 4.710 ; 
            RECT 3.355 4.400 3.665 5.215 ; 
            RECT 3.355 4.905 3.665 5.215 ; 
            RECT 4.235 4.400 4.545 5.215 ; 
            RECT 4.235 4.905 4.545 5.215 ; 
            RECT 5.115 4.400 5.425 4.710 ; 
            RECT 2.990 1.815 3.150 4.220 ; 
            RECT 2.915 1.660 3.225 1.970 ; 
            RECT 4.750 1.815 4.910 4.220 ; 
            RECT 4.675 1.660 4.985 1.970 ; 
            RECT 2.110 1.310 2.270 4.220 ; 
            RECT 2.035 1.155 2.345 1.465 ; 
            RECT 5.630 1.310 5.790 4.220 ; 
            RECT 5.555 1.155 5.865 1.465 ; 
            RECT 3.870 0.805 4.030 4.220 ; 
            RECT 3.795 0.650 4.105 0.960 ; 
            RECT 0.720 0.345 0.880 4.220 ; 
            RECT 1.600 0.345 1.760 4.220 ; 
            RECT 1.085 4.400 1.395 5.520 ; 
            RECT 6.140 0.345 6.300 4.220 ; 
            RECT 7.020 0.345 7.180 4.220 ; 
            RECT 6.505 4.400 6.815 5.520 ; 
            RECT 0.050 5.515 7.850 5.815 ; 
            RECT 0.050 0.350 0.350 5.515 ; 
            RECT 7.550 0.350 7.850 5.515 ; 
        LAYER Metal2 ;
            RECT 2.485 4.410 2.775 4.700 ; 
            RECT 3.365 4.915 3.655 5.205 ; 
            RECT 4.245 4.915 4.535 5.205 ; 
            RECT 5.125 4.410 5.415 4.700 ; 
            RECT 2.925 1.670 3.215 1.960 ; 
            RECT 4.685 1.670 4.975 1.960 ; 
            RECT 2.045 1.165 2.335 1.455 ; 
            RECT 5.565 1.165 5.855 1.455 ; 
            RECT 3.805 0.660 4.095 0.950 ; 
    END 
END pair 
END LIBRARY 

