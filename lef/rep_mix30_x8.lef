VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rep_mix30_x8
    CLASS CORE  ;
    FOREIGN rep_mix30_x8  ;
    ORIGIN 0 0 ;
    SIZE 5.98 BY 5.44 ;
    SYMMETRY X Y ;
    SITE envat_dbl ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.675 1.075 2.005 1.245 ; 
                RECT 3.055 1.075 3.385 1.245 ; 
                RECT 3.975 1.075 4.305 1.245 ; 
                RECT 4.895 1.075 5.225 1.245 ; 
                RECT 1.755 1.105 5.145 1.275 ; 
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
                RECT 0.835 4.555 1.005 5.055 ; 
                RECT 2.675 4.555 2.845 5.055 ; 
                RECT 4.515 4.555 4.685 5.055 ; 
                RECT 1.065 1.61 1.235 3.83 ; 
                RECT 2.675 1.535 2.845 3.905 ; 
                RECT 3.595 1.535 3.765 3.905 ; 
                RECT 4.515 1.535 4.685 3.905 ; 
                RECT 5.435 1.535 5.605 3.905 ; 
                RECT 0.835 0.765 1.005 1.785 ; 
                RECT 0.835 1.615 1.235 1.785 ; 
                RECT 1.005 1.61 1.065 1.615 ; 
                RECT 1.065 1.615 1.235 1.785 ; 
                RECT 2.675 0.765 2.845 0.935 ; 
                RECT 2.675 1.615 2.845 1.785 ; 
                RECT 3.595 1.615 3.765 1.785 ; 
                RECT 4.515 0.765 4.685 0.935 ; 
                RECT 4.515 1.615 4.685 1.785 ; 
                RECT 5.435 1.615 5.605 1.785 ; 
                RECT 0.835 3.655 1.005 4.675 ; 
                RECT 0.835 3.655 1.235 3.825 ; 
                RECT 0.835 4.505 1.005 4.675 ; 
                RECT 1.005 3.825 1.065 3.83 ; 
                RECT 1.065 3.315 1.235 3.485 ; 
                RECT 2.675 3.315 2.845 3.485 ; 
                RECT 2.675 4.505 2.845 4.675 ; 
                RECT 3.595 3.315 3.765 3.485 ; 
                RECT 4.515 3.315 4.685 3.485 ; 
                RECT 4.515 4.675 5.605 4.845 ; 
                RECT 5.435 3.315 5.605 3.485 ; 
                RECT 5.435 3.655 5.605 4.845 ; 
            LAYER met1 ;
                RECT 1.005 1.555 1.295 1.845 ; 
                RECT 1.08 1.63 5.59 1.77 ; 
                RECT 2.615 0.705 2.905 0.995 ; 
                RECT 2.615 1.555 2.905 1.845 ; 
                RECT 2.69 0.78 2.83 1.77 ; 
                RECT 2.69 0.78 4.67 0.92 ; 
                RECT 3.535 1.555 3.825 1.845 ; 
                RECT 4.455 0.705 4.745 0.995 ; 
                RECT 4.455 1.555 4.745 1.845 ; 
                RECT 5.375 1.555 5.665 1.845 ; 
                RECT 0.775 4.445 1.065 4.735 ; 
                RECT 0.85 4.52 2.83 4.66 ; 
                RECT 1.005 3.255 1.295 3.545 ; 
                RECT 1.08 3.33 5.59 3.47 ; 
                RECT 2.615 3.255 2.905 3.545 ; 
                RECT 2.615 4.445 2.905 4.735 ; 
                RECT 3.535 3.255 3.825 3.545 ; 
                RECT 4.455 3.255 4.745 3.545 ; 
                RECT 5.375 3.255 5.665 3.545 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 5.98 0.24 ; 
                RECT 0 5.2 5.98 5.68 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.46 0.34 5.52 0.915 ; 
                RECT 0.46 4.525 5.52 5.1 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.19 1.305 6.17 4.135 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 5.98 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 5.98 0.085 ; 
            RECT 0 5.355 5.98 5.525 ; 
            RECT 0.375 0.385 0.545 0.885 ; 
            RECT 1.415 0.385 2.265 0.885 ; 
            RECT 3.255 0.385 4.105 0.885 ; 
            RECT 0.375 4.555 0.545 5.055 ; 
            RECT 1.415 4.555 2.265 5.055 ; 
            RECT 3.255 4.555 4.105 5.055 ; 
            RECT 0.375 1.61 0.545 3.83 ; 
            RECT 1.755 1.61 1.925 3.83 ; 
            RECT 2.215 1.535 2.385 3.905 ; 
            RECT 3.135 1.535 3.305 3.905 ; 
            RECT 4.055 1.535 4.225 3.905 ; 
            RECT 4.975 1.535 5.145 3.905 ; 
            RECT 1.675 4.195 2.005 4.365 ; 
            RECT 3.055 4.195 3.385 4.365 ; 
            RECT 3.975 4.195 4.305 4.365 ; 
            RECT 4.895 4.195 5.225 4.365 ; 
            RECT 0.375 -0.085 0.545 0.595 ; 
            RECT 1.525 -0.085 1.695 0.595 ; 
            RECT 3.365 -0.085 3.535 0.595 ; 
            RECT 0.375 4.845 0.545 5.525 ; 
            RECT 1.525 4.845 1.695 5.525 ; 
            RECT 3.365 4.845 3.535 5.525 ; 
            RECT 0.375 2.465 0.545 2.635 ; 
            RECT 1.755 1.615 2.385 1.785 ; 
            RECT 1.755 2.465 1.925 2.635 ; 
            RECT 3.135 2.465 3.305 2.635 ; 
            RECT 4.055 2.465 4.225 2.635 ; 
            RECT 4.975 2.465 5.145 2.635 ; 
            RECT 1.755 4.165 5.145 4.335 ; 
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
            RECT 0.375 2.465 0.545 2.635 ; 
            RECT 1.755 2.465 1.925 2.635 ; 
            RECT 3.135 2.465 3.305 2.635 ; 
            RECT 4.055 2.465 4.225 2.635 ; 
            RECT 4.975 2.465 5.145 2.635 ; 
            RECT 1.065 1.615 1.235 1.785 ; 
            RECT 2.675 0.765 2.845 0.935 ; 
            RECT 2.675 1.615 2.845 1.785 ; 
            RECT 3.595 1.615 3.765 1.785 ; 
            RECT 4.515 0.765 4.685 0.935 ; 
            RECT 4.515 1.615 4.685 1.785 ; 
            RECT 5.435 1.615 5.605 1.785 ; 
            RECT 0.835 4.505 1.005 4.675 ; 
            RECT 1.065 3.315 1.235 3.485 ; 
            RECT 2.675 3.315 2.845 3.485 ; 
            RECT 2.675 4.505 2.845 4.675 ; 
            RECT 3.595 3.315 3.765 3.485 ; 
            RECT 4.515 3.315 4.685 3.485 ; 
            RECT 5.435 3.315 5.605 3.485 ; 
        LAYER met1 ;
            RECT 0.315 2.405 0.605 2.695 ; 
            RECT 1.695 2.405 1.985 2.695 ; 
            RECT 3.075 2.405 3.365 2.695 ; 
            RECT 3.995 2.405 4.285 2.695 ; 
            RECT 4.915 2.405 5.205 2.695 ; 
    END 
END rep_mix30_x8 
END LIBRARY 

