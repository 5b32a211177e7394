# A LEF whose SIZE lacks its height, which read_lef refuses (tests/lef_openroad.rs)
VERSION 5.8 ;
MACRO garbled
    CLASS BLOCK ;
    SIZE 1.000 BY ;
    PIN a
        DIRECTION INPUT ;
END garbled
END LIBRARY
