VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_stack_lvt_x8
    CLASS BLOCK  ;
    FOREIGN envat_stack_lvt_x8  ;
    ORIGIN 0 0 ;
    SIZE 10.12 BY 10.88 ;
    SYMMETRY X Y ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.135 1.075 2.465 1.245 ; 
                RECT 3.515 1.075 3.845 1.245 ; 
                RECT 2.135 4.195 2.465 4.365 ; 
                RECT 3.515 4.195 3.845 4.365 ; 
                RECT 2.215 1.105 3.765 1.275 ; 
                RECT 2.215 4.165 3.765 4.335 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 6.735 9.635 7.065 9.805 ; 
                RECT 8.115 9.635 8.445 9.805 ; 
                RECT 6.735 6.515 7.065 6.685 ; 
                RECT 8.115 6.515 8.445 6.685 ; 
                RECT 6.815 9.605 8.365 9.775 ; 
                RECT 6.815 6.545 8.365 6.715 ; 
        END 
    END A1 
    PIN Y0 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.295 0.385 1.465 0.885 ; 
                RECT 3.135 0.385 3.305 0.885 ; 
                RECT 4.975 0.385 5.145 0.885 ; 
                RECT 1.295 4.555 1.465 5.055 ; 
                RECT 3.135 4.555 3.305 5.055 ; 
                RECT 4.975 4.555 5.145 5.055 ; 
                RECT 1.525 1.49 1.695 3.955 ; 
                RECT 2.905 1.49 3.075 3.955 ; 
                RECT 4.285 1.49 4.455 3.955 ; 
                RECT 1.295 0.765 1.465 1.615 ; 
                RECT 1.295 1.445 1.695 1.615 ; 
                RECT 1.525 1.445 1.695 1.615 ; 
                RECT 2.905 1.445 3.075 1.615 ; 
                RECT 3.135 0.765 3.305 0.935 ; 
                RECT 4.285 1.445 4.455 1.615 ; 
                RECT 4.975 0.765 5.145 0.935 ; 
                RECT 1.295 3.825 1.465 4.675 ; 
                RECT 1.295 3.825 1.695 3.995 ; 
                RECT 1.295 4.505 1.465 4.675 ; 
                RECT 1.525 3.315 1.695 3.485 ; 
                RECT 2.905 3.315 3.075 3.485 ; 
                RECT 3.135 4.505 3.305 4.675 ; 
                RECT 4.285 3.315 4.455 3.485 ; 
                RECT 4.285 3.825 4.455 4.335 ; 
                RECT 4.285 4.165 5.145 4.335 ; 
                RECT 4.975 4.165 5.145 4.675 ; 
            LAYER met1 ;
                RECT 1.465 1.385 1.755 1.675 ; 
                RECT 1.54 1.46 4.44 1.6 ; 
                RECT 2.845 1.385 3.135 1.675 ; 
                RECT 3.075 0.705 3.365 0.995 ; 
                RECT 3.135 1.385 3.15 1.46 ; 
                RECT 3.15 0.78 3.29 1.6 ; 
                RECT 3.15 0.78 5.13 0.92 ; 
                RECT 4.225 1.385 4.515 1.675 ; 
                RECT 4.915 0.705 5.205 0.995 ; 
                RECT 1.235 4.445 1.525 4.735 ; 
                RECT 1.31 4.52 3.29 4.66 ; 
                RECT 1.465 3.255 1.755 3.545 ; 
                RECT 1.54 3.33 4.44 3.47 ; 
                RECT 2.845 3.255 3.135 3.545 ; 
                RECT 3.075 4.445 3.365 4.735 ; 
                RECT 4.225 3.255 4.515 3.545 ; 
        END 
    END Y0 
    PIN Y1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 5.895 9.995 6.065 10.495 ; 
                RECT 7.735 9.995 7.905 10.495 ; 
                RECT 9.575 9.995 9.745 10.495 ; 
                RECT 5.895 5.825 6.065 6.325 ; 
                RECT 7.735 5.825 7.905 6.325 ; 
                RECT 9.575 5.825 9.745 6.325 ; 
                RECT 6.125 6.925 6.295 9.39 ; 
                RECT 7.505 6.925 7.675 9.39 ; 
                RECT 8.885 6.925 9.055 9.39 ; 
                RECT 5.895 9.265 6.065 10.115 ; 
                RECT 5.895 9.265 6.295 9.435 ; 
                RECT 6.125 9.265 6.295 9.435 ; 
                RECT 7.505 9.265 7.675 9.435 ; 
                RECT 7.735 9.945 7.905 10.115 ; 
                RECT 8.885 9.265 9.055 9.435 ; 
                RECT 9.575 9.945 9.745 10.115 ; 
                RECT 5.895 6.205 6.065 7.055 ; 
                RECT 5.895 6.885 6.295 7.055 ; 
                RECT 5.895 6.205 6.065 6.375 ; 
                RECT 6.125 7.395 6.295 7.565 ; 
                RECT 7.505 7.395 7.675 7.565 ; 
                RECT 7.735 6.205 7.905 6.375 ; 
                RECT 8.885 7.395 9.055 7.565 ; 
                RECT 8.885 6.545 9.055 7.055 ; 
                RECT 8.885 6.545 9.745 6.715 ; 
                RECT 9.575 6.205 9.745 6.715 ; 
            LAYER met1 ;
                RECT 6.065 9.205 6.355 9.495 ; 
                RECT 6.14 9.28 9.04 9.42 ; 
                RECT 7.445 9.205 7.735 9.495 ; 
                RECT 7.675 9.885 7.965 10.175 ; 
                RECT 7.735 9.42 7.75 9.495 ; 
                RECT 7.75 9.28 7.89 10.1 ; 
                RECT 7.75 9.96 9.73 10.1 ; 
                RECT 8.825 9.205 9.115 9.495 ; 
                RECT 9.515 9.885 9.805 10.175 ; 
                RECT 5.835 6.145 6.125 6.435 ; 
                RECT 5.91 6.22 7.89 6.36 ; 
                RECT 6.065 7.335 6.355 7.625 ; 
                RECT 6.14 7.41 9.04 7.55 ; 
                RECT 7.445 7.335 7.735 7.625 ; 
                RECT 7.675 6.145 7.965 6.435 ; 
                RECT 8.825 7.335 9.115 7.625 ; 
        END 
    END Y1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 5.52 0.24 ; 
                RECT 0 5.2 10.12 5.68 ; 
                RECT 4.6 10.64 10.12 11.12 ; 
            LAYER met2 ;
                RECT 4.6 -0.16 4.92 11.04 ; 
        END 
    END VGND 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 5.52 2.96 ; 
                RECT 4.6 7.92 10.12 8.4 ; 
            LAYER met2 ;
                RECT 5.2 2.56 5.52 8.32 ; 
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
            RECT 0.46 -0.085 5.52 0.085 ; 
            RECT 0.46 5.355 5.52 5.525 ; 
            RECT 0.835 0.385 1.005 0.885 ; 
            RECT 1.875 0.385 2.725 0.885 ; 
            RECT 3.715 0.385 4.565 0.885 ; 
            RECT 0.835 4.555 1.005 5.055 ; 
            RECT 1.875 4.555 2.725 5.055 ; 
            RECT 3.715 4.555 4.565 5.055 ; 
            RECT 0.835 1.49 1.005 3.955 ; 
            RECT 2.215 1.49 2.385 3.955 ; 
            RECT 3.595 1.49 3.765 3.955 ; 
            RECT 4.975 1.49 5.145 3.955 ; 
            RECT 0.835 -0.085 1.005 0.595 ; 
            RECT 1.985 -0.085 2.155 0.595 ; 
            RECT 3.825 -0.085 3.995 0.595 ; 
            RECT 0.835 4.845 1.005 5.525 ; 
            RECT 1.985 4.845 2.155 5.525 ; 
            RECT 3.825 4.845 3.995 5.525 ; 
            RECT 0.835 2.465 1.005 2.635 ; 
            RECT 2.215 2.465 2.385 2.635 ; 
            RECT 3.595 2.465 3.765 2.635 ; 
            RECT 4.975 2.465 5.145 2.635 ; 
            RECT 4.6 10.795 5.06 10.965 ; 
            RECT 4.6 8.075 5.06 8.245 ; 
            RECT 4.6 5.355 5.06 5.525 ; 
            RECT 4.745 10.135 4.915 10.465 ; 
            RECT 4.745 5.86 4.915 6.19 ; 
            RECT 4.745 8.565 4.915 9.235 ; 
            RECT 4.745 7.09 4.915 7.76 ; 
            RECT 4.745 10.285 4.915 10.965 ; 
            RECT 4.745 5.355 4.915 6.035 ; 
            RECT 4.745 7.565 4.915 8.755 ; 
            RECT 5.06 10.795 10.12 10.965 ; 
            RECT 5.06 5.355 10.12 5.525 ; 
            RECT 5.435 9.995 5.605 10.495 ; 
            RECT 6.475 9.995 7.325 10.495 ; 
            RECT 8.315 9.995 9.165 10.495 ; 
            RECT 5.435 5.825 5.605 6.325 ; 
            RECT 6.475 5.825 7.325 6.325 ; 
            RECT 8.315 5.825 9.165 6.325 ; 
            RECT 5.435 6.925 5.605 9.39 ; 
            RECT 6.815 6.925 6.985 9.39 ; 
            RECT 8.195 6.925 8.365 9.39 ; 
            RECT 9.575 6.925 9.745 9.39 ; 
            RECT 5.435 10.285 5.605 10.965 ; 
            RECT 6.585 10.285 6.755 10.965 ; 
            RECT 8.425 10.285 8.595 10.965 ; 
            RECT 5.435 5.355 5.605 6.035 ; 
            RECT 6.585 5.355 6.755 6.035 ; 
            RECT 8.425 5.355 8.595 6.035 ; 
            RECT 5.435 8.245 5.605 8.415 ; 
            RECT 6.815 8.245 6.985 8.415 ; 
            RECT 8.195 8.245 8.365 8.415 ; 
            RECT 9.575 8.245 9.745 8.415 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 2.635 0.315 2.805 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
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
            RECT 0.835 2.465 1.005 2.635 ; 
            RECT 2.215 2.465 2.385 2.635 ; 
            RECT 3.595 2.465 3.765 2.635 ; 
            RECT 4.975 2.465 5.145 2.635 ; 
            RECT 1.525 1.445 1.695 1.615 ; 
            RECT 2.905 1.445 3.075 1.615 ; 
            RECT 3.135 0.765 3.305 0.935 ; 
            RECT 4.285 1.445 4.455 1.615 ; 
            RECT 4.975 0.765 5.145 0.935 ; 
            RECT 1.295 4.505 1.465 4.675 ; 
            RECT 1.525 3.315 1.695 3.485 ; 
            RECT 2.905 3.315 3.075 3.485 ; 
            RECT 3.135 4.505 3.305 4.675 ; 
            RECT 4.285 3.315 4.455 3.485 ; 
            RECT 4.745 10.795 4.915 10.965 ; 
            RECT 4.745 8.075 4.915 8.245 ; 
            RECT 5.205 10.795 5.375 10.965 ; 
            RECT 5.665 10.795 5.835 10.965 ; 
            RECT 6.125 10.795 6.295 10.965 ; 
            RECT 6.585 10.795 6.755 10.965 ; 
            RECT 7.045 10.795 7.215 10.965 ; 
            RECT 7.505 10.795 7.675 10.965 ; 
            RECT 7.965 10.795 8.135 10.965 ; 
            RECT 8.425 10.795 8.595 10.965 ; 
            RECT 8.885 10.795 9.055 10.965 ; 
            RECT 9.345 10.795 9.515 10.965 ; 
            RECT 9.805 10.795 9.975 10.965 ; 
            RECT 5.665 5.355 5.835 5.525 ; 
            RECT 6.125 5.355 6.295 5.525 ; 
            RECT 6.585 5.355 6.755 5.525 ; 
            RECT 7.045 5.355 7.215 5.525 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
            RECT 7.965 5.355 8.135 5.525 ; 
            RECT 8.425 5.355 8.595 5.525 ; 
            RECT 8.885 5.355 9.055 5.525 ; 
            RECT 9.345 5.355 9.515 5.525 ; 
            RECT 9.805 5.355 9.975 5.525 ; 
            RECT 5.435 8.245 5.605 8.415 ; 
            RECT 6.815 8.245 6.985 8.415 ; 
            RECT 8.195 8.245 8.365 8.415 ; 
            RECT 9.575 8.245 9.745 8.415 ; 
            RECT 6.125 9.265 6.295 9.435 ; 
            RECT 7.505 9.265 7.675 9.435 ; 
            RECT 7.735 9.945 7.905 10.115 ; 
            RECT 8.885 9.265 9.055 9.435 ; 
            RECT 9.575 9.945 9.745 10.115 ; 
            RECT 5.895 6.205 6.065 6.375 ; 
            RECT 6.125 7.395 6.295 7.565 ; 
            RECT 7.505 7.395 7.675 7.565 ; 
            RECT 7.735 6.205 7.905 6.375 ; 
            RECT 8.885 7.395 9.055 7.565 ; 
        LAYER met1 ;
            RECT 0.775 2.405 1.065 2.695 ; 
            RECT 2.155 2.405 2.445 2.695 ; 
            RECT 3.535 2.405 3.825 2.695 ; 
            RECT 4.915 2.405 5.205 2.695 ; 
            RECT 5.375 8.185 5.665 8.475 ; 
            RECT 6.755 8.185 7.045 8.475 ; 
            RECT 8.135 8.185 8.425 8.475 ; 
            RECT 9.515 8.185 9.805 8.475 ; 
        LAYER via ;
            RECT 4.685 -0.075 4.835 0.075 ; 
            RECT 4.685 5.365 4.835 5.515 ; 
            RECT 4.685 10.805 4.835 10.955 ; 
            RECT 5.285 2.645 5.435 2.795 ; 
            RECT 5.285 8.085 5.435 8.235 ; 
    END 
END envat_stack_lvt_x8 
END LIBRARY 

