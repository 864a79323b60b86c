VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_fill_1
    CLASS CORE  ;
    FOREIGN envat_fill_1  ;
    ORIGIN 0 0 ;
    SIZE 0.46 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 0.46 0.24 ; 
                RECT 0 5.2 0.46 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.115 0.34 0.345 0.915 ; 
                RECT 0.115 4.525 0.345 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 0.65 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 0.46 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 0.46 0.085 ; 
            RECT 0 2.635 0.46 2.805 ; 
            RECT 0 5.355 0.46 5.525 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
    END 
END envat_fill_1 
END LIBRARY 

