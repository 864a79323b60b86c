VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_fill_4
    CLASS CORE  ;
    FOREIGN envat_fill_4  ;
    ORIGIN 0 0 ;
    SIZE 1.84 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 1.84 0.24 ; 
                RECT 0 5.2 1.84 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.46 0.34 1.38 0.915 ; 
                RECT 0.46 4.525 1.38 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 2.03 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 1.84 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 1.84 0.085 ; 
            RECT 0 2.635 1.84 2.805 ; 
            RECT 0 5.355 1.84 5.525 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
    END 
END envat_fill_4 
END LIBRARY 

