VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rep_lvt_x8
    CLASS CORE  ;
    FOREIGN rep_lvt_x8  ;
    ORIGIN 0 0 ;
    SIZE 5.06 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.675 1.075 2.005 1.245 ; 
                RECT 3.055 1.075 3.385 1.245 ; 
                RECT 1.755 1.105 3.305 1.275 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.835 0.385 1.005 0.885 ; 
                RECT 2.675 0.385 2.845 0.885 ; 
                RECT 4.515 0.385 4.685 0.885 ; 
                RECT 0.835 4.555 1.005 5.055 ; 
                RECT 2.675 4.555 2.845 5.055 ; 
                RECT 4.515 4.555 4.685 5.055 ; 
                RECT 1.065 1.49 1.235 3.955 ; 
                RECT 2.445 1.49 2.615 3.955 ; 
                RECT 3.825 1.49 3.995 3.955 ; 
                RECT 0.835 0.765 1.005 1.615 ; 
                RECT 0.835 1.445 1.235 1.615 ; 
                RECT 1.065 1.445 1.235 1.615 ; 
                RECT 2.445 1.445 2.615 1.615 ; 
                RECT 2.675 0.765 2.845 0.935 ; 
                RECT 3.825 1.445 3.995 1.615 ; 
                RECT 4.515 0.765 4.685 0.935 ; 
                RECT 0.835 3.825 1.005 4.675 ; 
                RECT 0.835 3.825 1.235 3.995 ; 
                RECT 0.835 4.505 1.005 4.675 ; 
                RECT 1.065 3.315 1.235 3.485 ; 
                RECT 2.445 3.315 2.615 3.485 ; 
                RECT 2.675 4.505 2.845 4.675 ; 
                RECT 3.825 3.315 3.995 3.485 ; 
                RECT 3.825 3.825 3.995 4.335 ; 
                RECT 3.825 4.165 4.685 4.335 ; 
                RECT 4.515 4.165 4.685 4.675 ; 
            LAYER met1 ;
                RECT 1.005 1.385 1.295 1.675 ; 
                RECT 1.08 1.46 3.98 1.6 ; 
                RECT 2.385 1.385 2.675 1.675 ; 
                RECT 2.615 0.705 2.905 0.995 ; 
                RECT 2.675 1.385 2.69 1.46 ; 
                RECT 2.69 0.78 2.83 1.6 ; 
                RECT 2.69 0.78 4.67 0.92 ; 
                RECT 3.765 1.385 4.055 1.675 ; 
                RECT 4.455 0.705 4.745 0.995 ; 
                RECT 0.775 4.445 1.065 4.735 ; 
                RECT 0.85 4.52 2.83 4.66 ; 
                RECT 1.005 3.255 1.295 3.545 ; 
                RECT 1.08 3.33 3.98 3.47 ; 
                RECT 2.385 3.255 2.675 3.545 ; 
                RECT 2.615 4.445 2.905 4.735 ; 
                RECT 3.765 3.255 4.055 3.545 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 5.06 0.24 ; 
                RECT 0 5.2 5.06 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.46 0.34 4.6 0.915 ; 
                RECT 0.46 4.525 4.6 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 5.25 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 5.06 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 5.06 0.085 ; 
            RECT 0 5.355 5.06 5.525 ; 
            RECT 0.375 0.385 0.545 0.885 ; 
            RECT 1.415 0.385 2.265 0.885 ; 
            RECT 3.255 0.385 4.105 0.885 ; 
            RECT 0.375 4.555 0.545 5.055 ; 
            RECT 1.415 4.555 2.265 5.055 ; 
            RECT 3.255 4.555 4.105 5.055 ; 
            RECT 0.375 1.49 0.545 3.955 ; 
            RECT 1.755 1.49 1.925 3.955 ; 
            RECT 3.135 1.49 3.305 3.955 ; 
            RECT 4.515 1.49 4.685 3.955 ; 
            RECT 1.675 4.195 2.005 4.365 ; 
            RECT 3.055 4.195 3.385 4.365 ; 
            RECT 0.375 -0.085 0.545 0.595 ; 
            RECT 1.525 -0.085 1.695 0.595 ; 
            RECT 3.365 -0.085 3.535 0.595 ; 
            RECT 0.375 4.845 0.545 5.525 ; 
            RECT 1.525 4.845 1.695 5.525 ; 
            RECT 3.365 4.845 3.535 5.525 ; 
            RECT 0.375 2.465 0.545 2.635 ; 
            RECT 1.755 2.465 1.925 2.635 ; 
            RECT 3.135 2.465 3.305 2.635 ; 
            RECT 4.515 2.465 4.685 2.635 ; 
            RECT 1.755 4.165 3.305 4.335 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
            RECT 1.985 5.355 2.155 5.525 ; 
            RECT 2.445 5.355 2.615 5.525 ; 
            RECT 2.905 5.355 3.075 5.525 ; 
            RECT 3.365 5.355 3.535 5.525 ; 
            RECT 3.825 5.355 3.995 5.525 ; 
            RECT 4.285 5.355 4.455 5.525 ; 
            RECT 4.745 5.355 4.915 5.525 ; 
            RECT 0.375 2.465 0.545 2.635 ; 
            RECT 1.755 2.465 1.925 2.635 ; 
            RECT 3.135 2.465 3.305 2.635 ; 
            RECT 4.515 2.465 4.685 2.635 ; 
            RECT 1.065 1.445 1.235 1.615 ; 
            RECT 2.445 1.445 2.615 1.615 ; 
            RECT 2.675 0.765 2.845 0.935 ; 
            RECT 3.825 1.445 3.995 1.615 ; 
            RECT 4.515 0.765 4.685 0.935 ; 
            RECT 0.835 4.505 1.005 4.675 ; 
            RECT 1.065 3.315 1.235 3.485 ; 
            RECT 2.445 3.315 2.615 3.485 ; 
            RECT 2.675 4.505 2.845 4.675 ; 
            RECT 3.825 3.315 3.995 3.485 ; 
        LAYER met1 ;
            RECT 0.315 2.405 0.605 2.695 ; 
            RECT 1.695 2.405 1.985 2.695 ; 
            RECT 3.075 2.405 3.365 2.695 ; 
            RECT 4.455 2.405 4.745 2.695 ; 
    END 
END rep_lvt_x8 
END LIBRARY 

