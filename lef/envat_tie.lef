VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_tie
    CLASS CORE  ;
    FOREIGN envat_tie  ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.835 3.535 1.005 3.955 ; 
                RECT 0.525 1.075 0.855 1.245 ; 
                RECT 0.605 1.105 1.005 1.275 ; 
                RECT 0.835 1.105 1.005 3.655 ; 
        END 
    END HI 
    PIN LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.835 0.465 1.005 0.885 ; 
        END 
    END LO 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 1.38 0.24 ; 
                RECT 0 5.2 1.38 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.345 0.34 1.035 0.915 ; 
                RECT 0.345 4.525 1.035 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 1.57 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 1.38 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ; 
            RECT 0 5.355 1.38 5.525 ; 
            RECT 0.375 0.465 0.545 0.885 ; 
            RECT 0.375 4.555 0.545 4.975 ; 
            RECT 0.835 4.555 1.005 4.975 ; 
            RECT 0.375 3.535 0.545 3.955 ; 
            RECT 0.525 4.195 0.855 4.365 ; 
            RECT 0.375 -0.085 0.545 0.595 ; 
            RECT 0.375 4.845 0.545 5.525 ; 
            RECT 0.375 2.805 0.545 2.975 ; 
            RECT 0.375 2.805 0.545 3.655 ; 
            RECT 0.605 4.165 1.005 4.335 ; 
            RECT 0.835 4.165 1.005 4.675 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 0.375 2.805 0.545 2.975 ; 
        LAYER met1 ;
            RECT 0.315 2.745 0.605 3.035 ; 
    END 
END envat_tie 
END LIBRARY 

