VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rep_hvt_x8
    CLASS CORE  ;
    FOREIGN rep_hvt_x8  ;
    ORIGIN 0 0 ;
    SIZE 7.82 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.215 1.075 1.545 1.245 ; 
                RECT 2.135 1.075 2.465 1.245 ; 
                RECT 3.055 1.075 3.385 1.245 ; 
                RECT 3.975 1.075 4.305 1.245 ; 
                RECT 4.895 1.075 5.225 1.245 ; 
                RECT 5.815 1.075 6.145 1.245 ; 
                RECT 6.735 1.075 7.065 1.245 ; 
                RECT 1.215 4.195 1.545 4.365 ; 
                RECT 2.135 4.195 2.465 4.365 ; 
                RECT 3.055 4.195 3.385 4.365 ; 
                RECT 3.975 4.195 4.305 4.365 ; 
                RECT 4.895 4.195 5.225 4.365 ; 
                RECT 5.815 4.195 6.145 4.365 ; 
                RECT 6.735 4.195 7.065 4.365 ; 
                RECT 1.295 1.105 1.465 1.275 ; 
                RECT 1.295 1.105 6.985 1.275 ; 
                RECT 1.295 4.165 1.465 4.335 ; 
                RECT 2.215 4.165 2.385 4.335 ; 
                RECT 3.135 4.165 3.305 4.335 ; 
                RECT 4.055 4.165 4.225 4.335 ; 
                RECT 4.975 4.165 5.145 4.335 ; 
                RECT 5.895 4.165 6.065 4.335 ; 
                RECT 6.815 4.165 6.985 4.335 ; 
            LAYER met1 ;
                RECT 1.22 1.03 1.54 1.35 ; 
                RECT 1.22 4.09 1.54 4.41 ; 
                RECT 1.235 1.045 1.525 1.335 ; 
                RECT 1.235 4.105 1.525 4.395 ; 
                RECT 1.31 4.18 6.97 4.32 ; 
                RECT 2.155 4.105 2.445 4.395 ; 
                RECT 3.075 4.105 3.365 4.395 ; 
                RECT 3.995 4.105 4.285 4.395 ; 
                RECT 4.915 4.105 5.205 4.395 ; 
                RECT 5.835 4.105 6.125 4.395 ; 
                RECT 6.755 4.105 7.045 4.395 ; 
            LAYER met2 ;
                RECT 1.22 1.03 1.54 1.35 ; 
                RECT 1.22 4.09 1.54 4.41 ; 
                RECT 1.31 1.12 1.45 4.32 ; 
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
                RECT 0.835 1.485 1.005 2.275 ; 
                RECT 1.755 1.485 1.925 2.275 ; 
                RECT 2.675 1.485 2.845 2.275 ; 
                RECT 3.595 1.485 3.765 2.275 ; 
                RECT 4.515 1.485 4.685 2.275 ; 
                RECT 5.435 1.485 5.605 2.275 ; 
                RECT 6.355 1.485 6.525 2.275 ; 
                RECT 7.275 1.485 7.445 2.275 ; 
                RECT 0.835 4.555 1.005 5.055 ; 
                RECT 1.755 4.555 1.925 5.055 ; 
                RECT 2.675 4.555 2.845 5.055 ; 
                RECT 0.835 3.165 1.005 3.955 ; 
                RECT 1.755 3.165 1.925 3.955 ; 
                RECT 2.675 3.165 2.845 3.955 ; 
                RECT 3.595 3.165 3.765 3.955 ; 
                RECT 4.515 3.165 4.685 3.955 ; 
                RECT 5.435 3.165 5.605 3.955 ; 
                RECT 6.355 3.165 6.525 3.955 ; 
                RECT 7.275 3.165 7.445 3.955 ; 
                RECT 0.835 0.595 1.005 0.765 ; 
                RECT 0.835 0.765 1.005 1.615 ; 
                RECT 0.835 1.615 1.005 1.785 ; 
                RECT 0.835 3.315 1.005 3.485 ; 
                RECT 0.835 3.825 1.005 4.675 ; 
                RECT 1.755 0.595 1.925 0.765 ; 
                RECT 1.755 1.615 1.925 1.785 ; 
                RECT 1.755 3.315 1.925 3.485 ; 
                RECT 1.755 3.825 1.925 4.675 ; 
                RECT 2.675 0.595 2.845 0.765 ; 
                RECT 2.675 1.615 2.845 1.785 ; 
                RECT 2.675 3.315 2.845 3.485 ; 
                RECT 2.675 3.825 2.845 4.675 ; 
                RECT 3.595 1.615 3.765 1.785 ; 
                RECT 3.595 3.315 3.765 3.485 ; 
                RECT 4.515 1.615 4.685 1.785 ; 
                RECT 4.515 3.315 4.685 3.485 ; 
                RECT 5.435 1.615 5.605 1.785 ; 
                RECT 5.435 3.315 5.605 3.485 ; 
                RECT 6.355 1.615 6.525 1.785 ; 
                RECT 6.355 3.315 6.525 3.485 ; 
                RECT 7.275 1.615 7.445 1.785 ; 
                RECT 7.275 3.315 7.445 3.485 ; 
            LAYER met1 ;
                RECT 0.76 1.54 1.08 1.86 ; 
                RECT 0.76 3.24 1.08 3.56 ; 
                RECT 0.775 0.535 1.065 0.825 ; 
                RECT 0.775 1.555 1.065 1.845 ; 
                RECT 0.775 3.255 1.065 3.545 ; 
                RECT 0.85 0.61 2.83 0.75 ; 
                RECT 0.85 1.63 7.43 1.77 ; 
                RECT 0.85 3.33 7.43 3.47 ; 
                RECT 1.695 0.535 1.985 0.825 ; 
                RECT 1.695 1.555 1.985 1.845 ; 
                RECT 1.695 3.255 1.985 3.545 ; 
                RECT 2.615 0.535 2.905 0.825 ; 
                RECT 2.615 1.555 2.905 1.845 ; 
                RECT 2.615 3.255 2.905 3.545 ; 
                RECT 3.535 1.555 3.825 1.845 ; 
                RECT 3.535 3.255 3.825 3.545 ; 
                RECT 4.455 1.555 4.745 1.845 ; 
                RECT 4.455 3.255 4.745 3.545 ; 
                RECT 5.375 1.555 5.665 1.845 ; 
                RECT 5.375 3.255 5.665 3.545 ; 
                RECT 6.295 1.555 6.585 1.845 ; 
                RECT 6.295 3.255 6.585 3.545 ; 
                RECT 7.215 1.555 7.505 1.845 ; 
                RECT 7.215 3.255 7.505 3.545 ; 
            LAYER met2 ;
                RECT 0.76 1.54 1.08 1.86 ; 
                RECT 0.76 3.24 1.08 3.56 ; 
                RECT 0.85 1.63 0.99 3.47 ; 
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
            RECT 0.375 1.485 0.545 2.275 ; 
            RECT 1.295 1.485 1.465 2.275 ; 
            RECT 2.215 1.485 2.385 2.275 ; 
            RECT 3.135 1.485 3.305 2.275 ; 
            RECT 4.055 1.485 4.225 2.275 ; 
            RECT 4.975 1.485 5.145 2.275 ; 
            RECT 5.895 1.485 6.065 2.275 ; 
            RECT 6.815 1.485 6.985 2.275 ; 
            RECT 0.375 4.555 0.545 5.055 ; 
            RECT 1.295 4.555 1.465 5.055 ; 
            RECT 2.215 4.555 2.385 5.055 ; 
            RECT 0.375 3.165 0.545 3.955 ; 
            RECT 1.295 3.165 1.465 3.955 ; 
            RECT 2.215 3.165 2.385 3.955 ; 
            RECT 3.135 3.165 3.305 3.955 ; 
            RECT 4.055 3.165 4.225 3.955 ; 
            RECT 4.975 3.165 5.145 3.955 ; 
            RECT 5.895 3.165 6.065 3.955 ; 
            RECT 6.815 3.165 6.985 3.955 ; 
            RECT 0.375 -0.085 0.545 0.595 ; 
            RECT 1.295 -0.085 1.465 0.595 ; 
            RECT 2.215 -0.085 2.385 0.595 ; 
            RECT 0.375 4.845 0.545 5.525 ; 
            RECT 1.295 4.845 1.465 5.525 ; 
            RECT 2.215 4.845 2.385 5.525 ; 
            RECT 0.375 2.125 0.545 3.315 ; 
            RECT 1.295 2.125 1.465 3.315 ; 
            RECT 2.215 2.125 2.385 3.315 ; 
            RECT 3.135 2.125 3.305 3.315 ; 
            RECT 4.055 2.125 4.225 3.315 ; 
            RECT 4.975 2.125 5.145 3.315 ; 
            RECT 5.895 2.125 6.065 3.315 ; 
            RECT 6.815 2.125 6.985 3.315 ; 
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
            RECT 1.295 1.105 1.465 1.275 ; 
            RECT 1.295 4.165 1.465 4.335 ; 
            RECT 2.215 4.165 2.385 4.335 ; 
            RECT 3.135 4.165 3.305 4.335 ; 
            RECT 4.055 4.165 4.225 4.335 ; 
            RECT 4.975 4.165 5.145 4.335 ; 
            RECT 5.895 4.165 6.065 4.335 ; 
            RECT 6.815 4.165 6.985 4.335 ; 
            RECT 0.835 0.595 1.005 0.765 ; 
            RECT 0.835 1.615 1.005 1.785 ; 
            RECT 0.835 3.315 1.005 3.485 ; 
            RECT 1.755 0.595 1.925 0.765 ; 
            RECT 1.755 1.615 1.925 1.785 ; 
            RECT 1.755 3.315 1.925 3.485 ; 
            RECT 2.675 0.595 2.845 0.765 ; 
            RECT 2.675 1.615 2.845 1.785 ; 
            RECT 2.675 3.315 2.845 3.485 ; 
            RECT 3.595 1.615 3.765 1.785 ; 
            RECT 3.595 3.315 3.765 3.485 ; 
            RECT 4.515 1.615 4.685 1.785 ; 
            RECT 4.515 3.315 4.685 3.485 ; 
            RECT 5.435 1.615 5.605 1.785 ; 
            RECT 5.435 3.315 5.605 3.485 ; 
            RECT 6.355 1.615 6.525 1.785 ; 
            RECT 6.355 3.315 6.525 3.485 ; 
            RECT 7.275 1.615 7.445 1.785 ; 
            RECT 7.275 3.315 7.445 3.485 ; 
        LAYER via ;
            RECT 1.305 1.115 1.455 1.265 ; 
            RECT 1.305 4.175 1.455 4.325 ; 
            RECT 0.845 1.625 0.995 1.775 ; 
            RECT 0.845 3.325 0.995 3.475 ; 
    END 
END rep_hvt_x8 
END LIBRARY 

