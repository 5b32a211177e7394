VERSION 5.8 ; 
MACRO pair
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.900 BY 6.505 ;
    PIN da 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.045 2.100 5.855 2.300 ; 
        END 
    END da 
    PIN db 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.045 1.100 5.855 1.300 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.485 5.100 5.415 5.300 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.485 5.600 5.415 5.800 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.045 1.600 5.855 1.800 ; 
        END 
    END s 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.045 0.045 7.855 0.355 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 2.110 2.905 2.270 4.865 ; 
            RECT 2.990 2.905 3.150 4.865 ; 
            RECT 3.870 2.905 4.030 4.865 ; 
            RECT 4.750 2.905 4.910 4.865 ; 
            RECT 5.630 2.905 5.790 4.865 ; 
            RECT 2.475 5.045 2.785 5.355 ; 
            RECT 3.355 5.045 3.665 5.355 ; 
            RECT 4.235 5.045 4.545 5.355 ; 
            RECT 5.115 5.045 5.425 5.355 ; 
            RECT 0.720 2.905 0.880 4.865 ; 
            RECT 1.600 2.905 1.760 4.865 ; 
            RECT 1.085 5.045 1.395 5.355 ; 
            RECT 6.140 2.905 6.300 4.865 ; 
            RECT 7.020 2.905 7.180 4.865 ; 
            RECT 6.505 5.045 6.815 5.355 ; 
            RECT 2.475 5.045 2.785 5.355 ; 
            RECT 3.355 5.045 3.665 5.855 ; 
            RECT 3.355 5.545 3.665 5.855 ; 
            RECT 4.235 5.045 4.545 5.855 ; 
            RECT 4.235 5.545 4.545 5.855 ; 
            RECT 5.115 5.045 5.425 5.355 ; 
            RECT 2.110 2.200 2.270 4.865 ; 
            RECT 2.035 2.045 2.345 2.355 ; 
            RECT 5.630 2.200 5.790 4.865 ; 
            RECT 5.555 2.045 5.865 2.355 ; 
            RECT 2.990 1.700 3.150 4.865 ; 
            RECT 2.915 1.545 3.225 1.855 ; 
            RECT 4.750 1.700 4.910 4.865 ; 
            RECT 4.675 1.545 4.985 1.855 ; 
            RECT 3.870 1.200 4.030 4.865 ; 
            RECT 3.795 1.045 4.105 1.355 ; 
            RECT 0.720 0.350 0.880 4.865 ; 
            RECT 1.600 0.350 1.760 4.865 ; 
            RECT 1.085 5.045 1.395 6.155 ; 
            RECT 6.140 0.350 6.300 4.865 ; 
            RECT 7.020 0.350 7.180 4.865 ; 
            RECT 6.505 5.045 6.815 6.155 ; 
            RECT 0.045 6.150 7.855 6.460 ; 
            RECT 0.045 0.355 0.355 6.150 ; 
            RECT 7.545 0.355 7.855 6.150 ; 
    END 
END pair 
END LIBRARY 

