VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_fill_2
    CLASS CORE  ;
    FOREIGN envat_fill_2  ;
    ORIGIN 0 0 ;
    SIZE 0.92 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 0.92 0.24 ; 
                RECT 0 5.2 0.92 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.23 0.34 0.69 0.915 ; 
                RECT 0.23 4.525 0.69 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 1.11 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 0.92 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 0.92 0.085 ; 
            RECT 0 2.635 0.92 2.805 ; 
            RECT 0 5.355 0.92 5.525 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
    END 
END envat_fill_2 
END LIBRARY 

