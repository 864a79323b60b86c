VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rep_svtdn_x8
    CLASS CORE  ;
    FOREIGN rep_svtdn_x8  ;
    ORIGIN 0 0 ;
    SIZE 3.68 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.675 1.075 2.005 1.245 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.835 0.385 1.005 0.885 ; 
                RECT 1.755 0.385 1.925 0.885 ; 
                RECT 2.675 0.385 2.845 0.885 ; 
                RECT 0.835 4.555 1.005 5.055 ; 
                RECT 1.755 4.555 1.925 5.055 ; 
                RECT 2.675 4.555 2.845 5.055 ; 
                RECT 1.065 1.535 1.235 3.91 ; 
                RECT 2.445 1.535 2.615 3.91 ; 
                RECT 0.835 0.595 1.005 0.765 ; 
                RECT 0.835 0.765 1.005 1.785 ; 
                RECT 0.835 1.615 1.235 1.785 ; 
                RECT 1.005 1.535 1.065 1.615 ; 
                RECT 1.755 0.595 1.925 0.765 ; 
                RECT 2.445 1.615 2.845 1.785 ; 
                RECT 2.615 1.535 2.675 1.615 ; 
                RECT 2.675 0.595 2.845 0.765 ; 
                RECT 2.675 0.765 2.845 1.785 ; 
                RECT 0.835 3.825 1.005 4.675 ; 
                RECT 0.835 3.825 1.235 3.995 ; 
                RECT 0.835 4.675 1.005 4.845 ; 
                RECT 1.755 4.675 1.925 4.845 ; 
                RECT 2.445 3.825 2.845 3.995 ; 
                RECT 2.675 3.825 2.845 4.675 ; 
                RECT 2.675 4.675 2.845 4.845 ; 
            LAYER met1 ;
                RECT 0.775 0.535 1.065 0.825 ; 
                RECT 0.85 0.61 2.83 0.75 ; 
                RECT 1.695 0.535 1.985 0.825 ; 
                RECT 2.615 0.535 2.905 0.825 ; 
                RECT 0.775 4.615 1.065 4.905 ; 
                RECT 0.85 4.69 2.83 4.83 ; 
                RECT 1.695 4.615 1.985 4.905 ; 
                RECT 2.615 4.615 2.905 4.905 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 3.68 0.24 ; 
                RECT 0 5.2 3.68 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.46 0.34 3.22 0.915 ; 
                RECT 0.46 4.525 3.22 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 3.87 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 3.68 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 3.68 0.085 ; 
            RECT 0 5.355 3.68 5.525 ; 
            RECT 0.375 0.385 0.545 0.885 ; 
            RECT 1.295 0.385 1.465 0.885 ; 
            RECT 2.215 0.385 2.385 0.885 ; 
            RECT 0.375 4.555 0.545 5.055 ; 
            RECT 1.295 4.555 1.465 5.055 ; 
            RECT 2.215 4.555 2.385 5.055 ; 
            RECT 0.375 1.535 0.545 3.91 ; 
            RECT 1.755 1.535 1.925 3.91 ; 
            RECT 3.135 1.535 3.305 3.91 ; 
            RECT 1.675 4.195 2.005 4.365 ; 
            RECT 0.375 -0.085 0.545 0.595 ; 
            RECT 1.295 -0.085 1.465 0.595 ; 
            RECT 2.215 -0.085 2.385 0.595 ; 
            RECT 0.375 4.845 0.545 5.525 ; 
            RECT 1.295 4.845 1.465 5.525 ; 
            RECT 2.215 4.845 2.385 5.525 ; 
            RECT 0.375 2.465 0.545 2.635 ; 
            RECT 1.755 2.465 1.925 2.635 ; 
            RECT 3.135 2.465 3.305 2.635 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
            RECT 1.985 5.355 2.155 5.525 ; 
            RECT 2.445 5.355 2.615 5.525 ; 
            RECT 2.905 5.355 3.075 5.525 ; 
            RECT 3.365 5.355 3.535 5.525 ; 
            RECT 0.375 2.465 0.545 2.635 ; 
            RECT 1.755 2.465 1.925 2.635 ; 
            RECT 3.135 2.465 3.305 2.635 ; 
            RECT 0.835 0.595 1.005 0.765 ; 
            RECT 1.755 0.595 1.925 0.765 ; 
            RECT 2.675 0.595 2.845 0.765 ; 
            RECT 0.835 4.675 1.005 4.845 ; 
            RECT 1.755 4.675 1.925 4.845 ; 
            RECT 2.675 4.675 2.845 4.845 ; 
        LAYER met1 ;
            RECT 0.315 2.405 0.605 2.695 ; 
            RECT 1.695 2.405 1.985 2.695 ; 
            RECT 3.075 2.405 3.365 2.695 ; 
    END 
END rep_svtdn_x8 
END LIBRARY 

