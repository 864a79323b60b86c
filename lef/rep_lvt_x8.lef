VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rep_lvt_x8
    CLASS CORE  ;
    FOREIGN rep_lvt_x8  ;
    ORIGIN 0 0 ;
    SIZE 7.82 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.675 1.075 2.005 1.245 ; 
                RECT 3.055 1.075 3.385 1.245 ; 
                RECT 4.435 1.075 4.765 1.245 ; 
                RECT 5.815 1.075 6.145 1.245 ; 
                RECT 1.675 4.195 2.005 4.365 ; 
                RECT 3.055 4.195 3.385 4.365 ; 
                RECT 4.435 4.195 4.765 4.365 ; 
                RECT 5.815 4.195 6.145 4.365 ; 
                RECT 1.755 1.105 1.925 1.275 ; 
                RECT 1.755 1.105 6.065 1.275 ; 
                RECT 1.755 4.165 1.925 4.335 ; 
                RECT 3.135 4.165 3.305 4.335 ; 
                RECT 4.515 4.165 4.685 4.335 ; 
                RECT 5.895 4.165 6.065 4.335 ; 
            LAYER met1 ;
                RECT 1.68 1.03 2 1.35 ; 
                RECT 1.68 4.09 2 4.41 ; 
                RECT 1.695 1.045 1.985 1.335 ; 
                RECT 1.695 4.105 1.985 4.395 ; 
                RECT 1.77 4.18 6.05 4.32 ; 
                RECT 3.075 4.105 3.365 4.395 ; 
                RECT 4.455 4.105 4.745 4.395 ; 
                RECT 5.835 4.105 6.125 4.395 ; 
            LAYER met2 ;
                RECT 1.68 1.03 2 1.35 ; 
                RECT 1.68 4.09 2 4.41 ; 
                RECT 1.77 1.12 1.91 4.32 ; 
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
                RECT 1.065 1.485 1.235 2.205 ; 
                RECT 2.445 1.485 2.615 2.205 ; 
                RECT 3.825 1.485 3.995 2.205 ; 
                RECT 5.205 1.485 5.375 2.205 ; 
                RECT 6.585 1.485 6.755 2.205 ; 
                RECT 0.835 4.555 1.005 5.055 ; 
                RECT 1.755 4.555 1.925 5.055 ; 
                RECT 2.675 4.555 2.845 5.055 ; 
                RECT 1.065 3.235 1.235 3.955 ; 
                RECT 2.445 3.235 2.615 3.955 ; 
                RECT 3.825 3.235 3.995 3.955 ; 
                RECT 5.205 3.235 5.375 3.955 ; 
                RECT 6.585 3.235 6.755 3.955 ; 
                RECT 0.835 0.595 1.005 0.765 ; 
                RECT 0.835 0.765 1.005 1.615 ; 
                RECT 0.835 1.445 1.235 1.615 ; 
                RECT 0.835 3.825 1.005 4.675 ; 
                RECT 0.835 3.825 1.235 3.995 ; 
                RECT 0.835 4.675 1.005 4.845 ; 
                RECT 1.065 3.315 1.235 3.485 ; 
                RECT 1.755 0.595 1.925 0.765 ; 
                RECT 1.755 4.675 1.925 4.845 ; 
                RECT 2.445 1.445 2.615 1.615 ; 
                RECT 2.445 3.315 2.615 3.485 ; 
                RECT 2.445 3.825 2.845 3.995 ; 
                RECT 2.675 0.595 2.845 0.765 ; 
                RECT 2.675 3.825 2.845 4.675 ; 
                RECT 3.825 1.445 3.995 1.615 ; 
                RECT 3.825 3.315 3.995 3.485 ; 
                RECT 5.205 1.445 5.375 1.615 ; 
                RECT 5.205 3.315 5.375 3.485 ; 
                RECT 6.585 1.445 6.755 1.615 ; 
                RECT 6.585 3.315 6.755 3.485 ; 
            LAYER met1 ;
                RECT 0.775 0.535 1.065 0.825 ; 
                RECT 0.775 4.615 1.065 4.905 ; 
                RECT 0.85 0.61 2.83 0.75 ; 
                RECT 0.85 4.69 1.91 4.83 ; 
                RECT 1.005 3.255 1.295 3.545 ; 
                RECT 1.08 3.33 6.74 3.47 ; 
                RECT 1.695 0.535 1.985 0.825 ; 
                RECT 1.695 4.615 1.985 4.905 ; 
                RECT 2.37 1.37 2.69 1.69 ; 
                RECT 2.37 3.24 2.69 3.56 ; 
                RECT 2.385 1.385 2.675 1.675 ; 
                RECT 2.385 3.255 2.675 3.545 ; 
                RECT 2.46 0.61 2.6 1.6 ; 
                RECT 2.46 1.46 6.74 1.6 ; 
                RECT 2.6 0.75 2.615 0.825 ; 
                RECT 2.615 0.535 2.905 0.825 ; 
                RECT 3.765 1.385 4.055 1.675 ; 
                RECT 3.765 3.255 4.055 3.545 ; 
                RECT 5.145 1.385 5.435 1.675 ; 
                RECT 5.145 3.255 5.435 3.545 ; 
                RECT 6.525 1.385 6.815 1.675 ; 
                RECT 6.525 3.255 6.815 3.545 ; 
            LAYER met2 ;
                RECT 2.37 1.37 2.69 1.69 ; 
                RECT 2.37 3.24 2.69 3.56 ; 
                RECT 2.46 1.46 2.6 3.47 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 7.82 0.24 ; 
                RECT 0 5.2 7.82 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.46 0.34 7.36 0.915 ; 
                RECT 0.46 4.525 7.36 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 8.01 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 7.82 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 7.82 0.085 ; 
            RECT 0 2.635 7.82 2.805 ; 
            RECT 0 5.355 7.82 5.525 ; 
            RECT 0.375 0.385 0.545 0.885 ; 
            RECT 1.295 0.385 1.465 0.885 ; 
            RECT 2.215 0.385 2.385 0.885 ; 
            RECT 0.375 1.485 0.545 2.205 ; 
            RECT 1.755 1.485 1.925 2.205 ; 
            RECT 3.135 1.485 3.305 2.205 ; 
            RECT 4.515 1.485 4.685 2.205 ; 
            RECT 5.895 1.485 6.065 2.205 ; 
            RECT 7.275 1.485 7.445 2.205 ; 
            RECT 0.375 4.555 0.545 5.055 ; 
            RECT 1.295 4.555 1.465 5.055 ; 
            RECT 2.215 4.555 2.385 5.055 ; 
            RECT 0.375 3.235 0.545 3.955 ; 
            RECT 1.755 3.235 1.925 3.955 ; 
            RECT 3.135 3.235 3.305 3.955 ; 
            RECT 4.515 3.235 4.685 3.955 ; 
            RECT 5.895 3.235 6.065 3.955 ; 
            RECT 7.275 3.235 7.445 3.955 ; 
            RECT 0.375 -0.085 0.545 0.595 ; 
            RECT 1.295 -0.085 1.465 0.595 ; 
            RECT 2.215 -0.085 2.385 0.595 ; 
            RECT 0.375 4.845 0.545 5.525 ; 
            RECT 1.295 4.845 1.465 5.525 ; 
            RECT 2.215 4.845 2.385 5.525 ; 
            RECT 0.375 1.955 0.545 3.485 ; 
            RECT 1.755 1.955 1.925 3.485 ; 
            RECT 3.135 1.955 3.305 3.485 ; 
            RECT 4.515 1.955 4.685 3.485 ; 
            RECT 5.895 1.955 6.065 3.485 ; 
            RECT 7.275 1.955 7.445 3.485 ; 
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
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.605 2.635 0.775 2.805 ; 
            RECT 1.065 2.635 1.235 2.805 ; 
            RECT 1.525 2.635 1.695 2.805 ; 
            RECT 1.985 2.635 2.155 2.805 ; 
            RECT 2.445 2.635 2.615 2.805 ; 
            RECT 2.905 2.635 3.075 2.805 ; 
            RECT 3.365 2.635 3.535 2.805 ; 
            RECT 3.825 2.635 3.995 2.805 ; 
            RECT 4.285 2.635 4.455 2.805 ; 
            RECT 4.745 2.635 4.915 2.805 ; 
            RECT 5.205 2.635 5.375 2.805 ; 
            RECT 5.665 2.635 5.835 2.805 ; 
            RECT 6.125 2.635 6.295 2.805 ; 
            RECT 6.585 2.635 6.755 2.805 ; 
            RECT 7.045 2.635 7.215 2.805 ; 
            RECT 7.505 2.635 7.675 2.805 ; 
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
            RECT 5.205 5.355 5.375 5.525 ; 
            RECT 5.665 5.355 5.835 5.525 ; 
            RECT 6.125 5.355 6.295 5.525 ; 
            RECT 6.585 5.355 6.755 5.525 ; 
            RECT 7.045 5.355 7.215 5.525 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
            RECT 1.755 1.105 1.925 1.275 ; 
            RECT 1.755 4.165 1.925 4.335 ; 
            RECT 3.135 4.165 3.305 4.335 ; 
            RECT 4.515 4.165 4.685 4.335 ; 
            RECT 5.895 4.165 6.065 4.335 ; 
            RECT 0.835 0.595 1.005 0.765 ; 
            RECT 0.835 4.675 1.005 4.845 ; 
            RECT 1.065 3.315 1.235 3.485 ; 
            RECT 1.755 0.595 1.925 0.765 ; 
            RECT 1.755 4.675 1.925 4.845 ; 
            RECT 2.445 1.445 2.615 1.615 ; 
            RECT 2.445 3.315 2.615 3.485 ; 
            RECT 2.675 0.595 2.845 0.765 ; 
            RECT 3.825 1.445 3.995 1.615 ; 
            RECT 3.825 3.315 3.995 3.485 ; 
            RECT 5.205 1.445 5.375 1.615 ; 
            RECT 5.205 3.315 5.375 3.485 ; 
            RECT 6.585 1.445 6.755 1.615 ; 
            RECT 6.585 3.315 6.755 3.485 ; 
        LAYER via ;
            RECT 1.765 1.115 1.915 1.265 ; 
            RECT 1.765 4.175 1.915 4.325 ; 
            RECT 2.455 1.455 2.605 1.605 ; 
            RECT 2.455 3.325 2.605 3.475 ; 
    END 
END rep_lvt_x8 
END LIBRARY 

