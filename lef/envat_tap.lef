VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_tap
    CLASS CORE  ;
    FOREIGN envat_tap  ;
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
            RECT 0.145 0.415 0.315 0.745 ; 
            RECT 0.145 4.69 0.315 5.02 ; 
            RECT 0.145 1.645 0.315 2.315 ; 
            RECT 0.145 3.12 0.315 3.79 ; 
            RECT 0.145 -0.085 0.315 0.595 ; 
            RECT 0.145 4.845 0.315 5.525 ; 
            RECT 0.145 2.125 0.315 3.315 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
    END 
END envat_tap 
END LIBRARY 

