VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO envat_stack_lvt_x8
    CLASS BLOCK  ;
    FOREIGN envat_stack_lvt_x8  ;
    ORIGIN 0 0 ;
    SIZE 15.64 BY 10.88 ;
    SYMMETRY X Y ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.135 1.075 2.465 1.245 ; 
                RECT 3.515 1.075 3.845 1.245 ; 
                RECT 4.895 1.075 5.225 1.245 ; 
                RECT 6.275 1.075 6.605 1.245 ; 
                RECT 2.135 4.195 2.465 4.365 ; 
                RECT 3.515 4.195 3.845 4.365 ; 
                RECT 4.895 4.195 5.225 4.365 ; 
                RECT 6.275 4.195 6.605 4.365 ; 
                RECT 2.215 1.105 2.385 1.275 ; 
                RECT 2.215 1.105 6.525 1.275 ; 
                RECT 2.215 4.165 2.385 4.335 ; 
                RECT 3.595 4.165 3.765 4.335 ; 
                RECT 4.975 4.165 5.145 4.335 ; 
                RECT 6.355 4.165 6.525 4.335 ; 
            LAYER met1 ;
                RECT 2.14 1.03 2.46 1.35 ; 
                RECT 2.14 4.09 2.46 4.41 ; 
                RECT 2.155 1.045 2.445 1.335 ; 
                RECT 2.155 4.105 2.445 4.395 ; 
                RECT 2.23 4.18 6.51 4.32 ; 
                RECT 3.535 4.105 3.825 4.395 ; 
                RECT 4.915 4.105 5.205 4.395 ; 
                RECT 6.295 4.105 6.585 4.395 ; 
            LAYER met2 ;
                RECT 2.14 1.03 2.46 1.35 ; 
                RECT 2.14 4.09 2.46 4.41 ; 
                RECT 2.23 1.12 2.37 4.32 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 9.495 9.635 9.825 9.805 ; 
                RECT 10.875 9.635 11.205 9.805 ; 
                RECT 12.255 9.635 12.585 9.805 ; 
                RECT 13.635 9.635 13.965 9.805 ; 
                RECT 9.495 6.515 9.825 6.685 ; 
                RECT 10.875 6.515 11.205 6.685 ; 
                RECT 12.255 6.515 12.585 6.685 ; 
                RECT 13.635 6.515 13.965 6.685 ; 
                RECT 9.575 9.605 9.745 9.775 ; 
                RECT 9.575 9.605 13.885 9.775 ; 
                RECT 9.575 6.545 9.745 6.715 ; 
                RECT 10.955 6.545 11.125 6.715 ; 
                RECT 12.335 6.545 12.505 6.715 ; 
                RECT 13.715 6.545 13.885 6.715 ; 
            LAYER met1 ;
                RECT 9.5 9.53 9.82 9.85 ; 
                RECT 9.5 6.47 9.82 6.79 ; 
                RECT 9.515 9.545 9.805 9.835 ; 
                RECT 9.515 6.485 9.805 6.775 ; 
                RECT 9.59 6.56 13.87 6.7 ; 
                RECT 10.895 6.485 11.185 6.775 ; 
                RECT 12.275 6.485 12.565 6.775 ; 
                RECT 13.655 6.485 13.945 6.775 ; 
            LAYER met2 ;
                RECT 9.5 9.53 9.82 9.85 ; 
                RECT 9.5 6.47 9.82 6.79 ; 
                RECT 9.59 6.56 9.73 9.76 ; 
        END 
    END A1 
    PIN Y0 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.295 0.385 1.465 0.885 ; 
                RECT 2.215 0.385 2.385 0.885 ; 
                RECT 3.135 0.385 3.305 0.885 ; 
                RECT 1.525 1.485 1.695 2.205 ; 
                RECT 2.905 1.485 3.075 2.205 ; 
                RECT 4.285 1.485 4.455 2.205 ; 
                RECT 5.665 1.485 5.835 2.205 ; 
                RECT 7.045 1.485 7.215 2.205 ; 
                RECT 1.295 4.555 1.465 5.055 ; 
                RECT 2.215 4.555 2.385 5.055 ; 
                RECT 3.135 4.555 3.305 5.055 ; 
                RECT 1.525 3.235 1.695 3.955 ; 
                RECT 2.905 3.235 3.075 3.955 ; 
                RECT 4.285 3.235 4.455 3.955 ; 
                RECT 5.665 3.235 5.835 3.955 ; 
                RECT 7.045 3.235 7.215 3.955 ; 
                RECT 1.295 0.595 1.465 0.765 ; 
                RECT 1.295 0.765 1.465 1.615 ; 
                RECT 1.295 1.445 1.695 1.615 ; 
                RECT 1.295 3.825 1.465 4.675 ; 
                RECT 1.295 3.825 1.695 3.995 ; 
                RECT 1.295 4.675 1.465 4.845 ; 
                RECT 1.525 3.315 1.695 3.485 ; 
                RECT 2.215 0.595 2.385 0.765 ; 
                RECT 2.215 4.675 2.385 4.845 ; 
                RECT 2.905 1.445 3.075 1.615 ; 
                RECT 2.905 3.315 3.075 3.485 ; 
                RECT 2.905 3.825 3.305 3.995 ; 
                RECT 3.135 0.595 3.305 0.765 ; 
                RECT 3.135 3.825 3.305 4.675 ; 
                RECT 4.285 1.445 4.455 1.615 ; 
                RECT 4.285 3.315 4.455 3.485 ; 
                RECT 5.665 1.445 5.835 1.615 ; 
                RECT 5.665 3.315 5.835 3.485 ; 
                RECT 7.045 1.445 7.215 1.615 ; 
                RECT 7.045 3.315 7.215 3.485 ; 
            LAYER met1 ;
                RECT 1.235 0.535 1.525 0.825 ; 
                RECT 1.235 4.615 1.525 4.905 ; 
                RECT 1.31 0.61 3.29 0.75 ; 
                RECT 1.31 4.69 2.37 4.83 ; 
                RECT 1.465 3.255 1.755 3.545 ; 
                RECT 1.54 3.33 7.2 3.47 ; 
                RECT 2.155 0.535 2.445 0.825 ; 
                RECT 2.155 4.615 2.445 4.905 ; 
                RECT 2.83 1.37 3.15 1.69 ; 
                RECT 2.83 3.24 3.15 3.56 ; 
                RECT 2.845 1.385 3.135 1.675 ; 
                RECT 2.845 3.255 3.135 3.545 ; 
                RECT 2.92 0.61 3.06 1.6 ; 
                RECT 2.92 1.46 7.2 1.6 ; 
                RECT 3.06 0.75 3.075 0.825 ; 
                RECT 3.075 0.535 3.365 0.825 ; 
                RECT 4.225 1.385 4.515 1.675 ; 
                RECT 4.225 3.255 4.515 3.545 ; 
                RECT 5.605 1.385 5.895 1.675 ; 
                RECT 5.605 3.255 5.895 3.545 ; 
                RECT 6.985 1.385 7.275 1.675 ; 
                RECT 6.985 3.255 7.275 3.545 ; 
            LAYER met2 ;
                RECT 2.83 1.37 3.15 1.69 ; 
                RECT 2.83 3.24 3.15 3.56 ; 
                RECT 2.92 1.46 3.06 3.47 ; 
        END 
    END Y0 
    PIN Y1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 8.655 9.995 8.825 10.495 ; 
                RECT 9.575 9.995 9.745 10.495 ; 
                RECT 10.495 9.995 10.665 10.495 ; 
                RECT 8.885 8.675 9.055 9.395 ; 
                RECT 10.265 8.675 10.435 9.395 ; 
                RECT 11.645 8.675 11.815 9.395 ; 
                RECT 13.025 8.675 13.195 9.395 ; 
                RECT 14.405 8.675 14.575 9.395 ; 
                RECT 8.655 5.825 8.825 6.325 ; 
                RECT 9.575 5.825 9.745 6.325 ; 
                RECT 10.495 5.825 10.665 6.325 ; 
                RECT 8.885 6.925 9.055 7.645 ; 
                RECT 10.265 6.925 10.435 7.645 ; 
                RECT 11.645 6.925 11.815 7.645 ; 
                RECT 13.025 6.925 13.195 7.645 ; 
                RECT 14.405 6.925 14.575 7.645 ; 
                RECT 8.655 10.115 8.825 10.285 ; 
                RECT 8.655 9.265 8.825 10.115 ; 
                RECT 8.655 9.265 9.055 9.435 ; 
                RECT 8.655 6.205 8.825 7.055 ; 
                RECT 8.655 6.885 9.055 7.055 ; 
                RECT 8.655 6.035 8.825 6.205 ; 
                RECT 8.885 7.395 9.055 7.565 ; 
                RECT 9.575 10.115 9.745 10.285 ; 
                RECT 9.575 6.035 9.745 6.205 ; 
                RECT 10.265 9.265 10.435 9.435 ; 
                RECT 10.265 7.395 10.435 7.565 ; 
                RECT 10.265 6.885 10.665 7.055 ; 
                RECT 10.495 10.115 10.665 10.285 ; 
                RECT 10.495 6.205 10.665 7.055 ; 
                RECT 11.645 9.265 11.815 9.435 ; 
                RECT 11.645 7.395 11.815 7.565 ; 
                RECT 13.025 9.265 13.195 9.435 ; 
                RECT 13.025 7.395 13.195 7.565 ; 
                RECT 14.405 9.265 14.575 9.435 ; 
                RECT 14.405 7.395 14.575 7.565 ; 
            LAYER met1 ;
                RECT 8.595 10.055 8.885 10.345 ; 
                RECT 8.595 5.975 8.885 6.265 ; 
                RECT 8.67 10.13 10.65 10.27 ; 
                RECT 8.67 6.05 9.73 6.19 ; 
                RECT 8.825 7.335 9.115 7.625 ; 
                RECT 8.9 7.41 14.56 7.55 ; 
                RECT 9.515 10.055 9.805 10.345 ; 
                RECT 9.515 5.975 9.805 6.265 ; 
                RECT 10.19 9.19 10.51 9.51 ; 
                RECT 10.19 7.32 10.51 7.64 ; 
                RECT 10.205 9.205 10.495 9.495 ; 
                RECT 10.205 7.335 10.495 7.625 ; 
                RECT 10.28 9.28 10.42 10.27 ; 
                RECT 10.28 9.28 14.56 9.42 ; 
                RECT 10.42 10.055 10.435 10.13 ; 
                RECT 10.435 10.055 10.725 10.345 ; 
                RECT 11.585 9.205 11.875 9.495 ; 
                RECT 11.585 7.335 11.875 7.625 ; 
                RECT 12.965 9.205 13.255 9.495 ; 
                RECT 12.965 7.335 13.255 7.625 ; 
                RECT 14.345 9.205 14.635 9.495 ; 
                RECT 14.345 7.335 14.635 7.625 ; 
            LAYER met2 ;
                RECT 10.19 9.19 10.51 9.51 ; 
                RECT 10.19 7.32 10.51 7.64 ; 
                RECT 10.28 7.41 10.42 9.42 ; 
        END 
    END Y1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 8.28 0.24 ; 
                RECT 0 5.2 15.64 5.68 ; 
                RECT 7.36 10.64 15.64 11.12 ; 
        END 
    END VGND 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 8.28 2.96 ; 
                RECT 7.36 7.92 15.64 8.4 ; 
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
            RECT 0.46 -0.085 8.28 0.085 ; 
            RECT 0.46 2.635 8.28 2.805 ; 
            RECT 0.46 5.355 8.28 5.525 ; 
            RECT 0.835 0.385 1.005 0.885 ; 
            RECT 1.755 0.385 1.925 0.885 ; 
            RECT 2.675 0.385 2.845 0.885 ; 
            RECT 0.835 1.485 1.005 2.205 ; 
            RECT 2.215 1.485 2.385 2.205 ; 
            RECT 3.595 1.485 3.765 2.205 ; 
            RECT 4.975 1.485 5.145 2.205 ; 
            RECT 6.355 1.485 6.525 2.205 ; 
            RECT 7.735 1.485 7.905 2.205 ; 
            RECT 0.835 4.555 1.005 5.055 ; 
            RECT 1.755 4.555 1.925 5.055 ; 
            RECT 2.675 4.555 2.845 5.055 ; 
            RECT 0.835 3.235 1.005 3.955 ; 
            RECT 2.215 3.235 2.385 3.955 ; 
            RECT 3.595 3.235 3.765 3.955 ; 
            RECT 4.975 3.235 5.145 3.955 ; 
            RECT 6.355 3.235 6.525 3.955 ; 
            RECT 7.735 3.235 7.905 3.955 ; 
            RECT 0.835 -0.085 1.005 0.595 ; 
            RECT 1.755 -0.085 1.925 0.595 ; 
            RECT 2.675 -0.085 2.845 0.595 ; 
            RECT 0.835 4.845 1.005 5.525 ; 
            RECT 1.755 4.845 1.925 5.525 ; 
            RECT 2.675 4.845 2.845 5.525 ; 
            RECT 0.835 1.955 1.005 3.485 ; 
            RECT 2.215 1.955 2.385 3.485 ; 
            RECT 3.595 1.955 3.765 3.485 ; 
            RECT 4.975 1.955 5.145 3.485 ; 
            RECT 6.355 1.955 6.525 3.485 ; 
            RECT 7.735 1.955 7.905 3.485 ; 
            RECT 7.36 10.795 7.82 10.965 ; 
            RECT 7.36 8.075 7.82 8.245 ; 
            RECT 7.36 5.355 7.82 5.525 ; 
            RECT 7.505 10.135 7.675 10.465 ; 
            RECT 7.505 5.86 7.675 6.19 ; 
            RECT 7.505 8.565 7.675 9.235 ; 
            RECT 7.505 7.09 7.675 7.76 ; 
            RECT 7.505 10.285 7.675 10.965 ; 
            RECT 7.505 5.355 7.675 6.035 ; 
            RECT 7.505 7.565 7.675 8.755 ; 
            RECT 7.82 10.795 15.64 10.965 ; 
            RECT 7.82 8.075 15.64 8.245 ; 
            RECT 7.82 5.355 15.64 5.525 ; 
            RECT 8.195 9.995 8.365 10.495 ; 
            RECT 9.115 9.995 9.285 10.495 ; 
            RECT 10.035 9.995 10.205 10.495 ; 
            RECT 8.195 8.675 8.365 9.395 ; 
            RECT 9.575 8.675 9.745 9.395 ; 
            RECT 10.955 8.675 11.125 9.395 ; 
            RECT 12.335 8.675 12.505 9.395 ; 
            RECT 13.715 8.675 13.885 9.395 ; 
            RECT 15.095 8.675 15.265 9.395 ; 
            RECT 8.195 5.825 8.365 6.325 ; 
            RECT 9.115 5.825 9.285 6.325 ; 
            RECT 10.035 5.825 10.205 6.325 ; 
            RECT 8.195 6.925 8.365 7.645 ; 
            RECT 9.575 6.925 9.745 7.645 ; 
            RECT 10.955 6.925 11.125 7.645 ; 
            RECT 12.335 6.925 12.505 7.645 ; 
            RECT 13.715 6.925 13.885 7.645 ; 
            RECT 15.095 6.925 15.265 7.645 ; 
            RECT 8.195 10.285 8.365 10.965 ; 
            RECT 9.115 10.285 9.285 10.965 ; 
            RECT 10.035 10.285 10.205 10.965 ; 
            RECT 8.195 5.355 8.365 6.035 ; 
            RECT 9.115 5.355 9.285 6.035 ; 
            RECT 10.035 5.355 10.205 6.035 ; 
            RECT 8.195 7.395 8.365 8.925 ; 
            RECT 9.575 7.395 9.745 8.925 ; 
            RECT 10.955 7.395 11.125 8.925 ; 
            RECT 12.335 7.395 12.505 8.925 ; 
            RECT 13.715 7.395 13.885 8.925 ; 
            RECT 15.095 7.395 15.265 8.925 ; 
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
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.965 -0.085 8.135 0.085 ; 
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
            RECT 7.965 2.635 8.135 2.805 ; 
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
            RECT 7.965 5.355 8.135 5.525 ; 
            RECT 2.215 1.105 2.385 1.275 ; 
            RECT 2.215 4.165 2.385 4.335 ; 
            RECT 3.595 4.165 3.765 4.335 ; 
            RECT 4.975 4.165 5.145 4.335 ; 
            RECT 6.355 4.165 6.525 4.335 ; 
            RECT 1.295 0.595 1.465 0.765 ; 
            RECT 1.295 4.675 1.465 4.845 ; 
            RECT 1.525 3.315 1.695 3.485 ; 
            RECT 2.215 0.595 2.385 0.765 ; 
            RECT 2.215 4.675 2.385 4.845 ; 
            RECT 2.905 1.445 3.075 1.615 ; 
            RECT 2.905 3.315 3.075 3.485 ; 
            RECT 3.135 0.595 3.305 0.765 ; 
            RECT 4.285 1.445 4.455 1.615 ; 
            RECT 4.285 3.315 4.455 3.485 ; 
            RECT 5.665 1.445 5.835 1.615 ; 
            RECT 5.665 3.315 5.835 3.485 ; 
            RECT 7.045 1.445 7.215 1.615 ; 
            RECT 7.045 3.315 7.215 3.485 ; 
            RECT 7.505 10.795 7.675 10.965 ; 
            RECT 7.505 8.075 7.675 8.245 ; 
            RECT 7.965 10.795 8.135 10.965 ; 
            RECT 8.425 10.795 8.595 10.965 ; 
            RECT 8.885 10.795 9.055 10.965 ; 
            RECT 9.345 10.795 9.515 10.965 ; 
            RECT 9.805 10.795 9.975 10.965 ; 
            RECT 10.265 10.795 10.435 10.965 ; 
            RECT 10.725 10.795 10.895 10.965 ; 
            RECT 11.185 10.795 11.355 10.965 ; 
            RECT 11.645 10.795 11.815 10.965 ; 
            RECT 12.105 10.795 12.275 10.965 ; 
            RECT 12.565 10.795 12.735 10.965 ; 
            RECT 13.025 10.795 13.195 10.965 ; 
            RECT 13.485 10.795 13.655 10.965 ; 
            RECT 13.945 10.795 14.115 10.965 ; 
            RECT 14.405 10.795 14.575 10.965 ; 
            RECT 14.865 10.795 15.035 10.965 ; 
            RECT 15.325 10.795 15.495 10.965 ; 
            RECT 7.965 8.075 8.135 8.245 ; 
            RECT 8.425 8.075 8.595 8.245 ; 
            RECT 8.885 8.075 9.055 8.245 ; 
            RECT 9.345 8.075 9.515 8.245 ; 
            RECT 9.805 8.075 9.975 8.245 ; 
            RECT 10.265 8.075 10.435 8.245 ; 
            RECT 10.725 8.075 10.895 8.245 ; 
            RECT 11.185 8.075 11.355 8.245 ; 
            RECT 11.645 8.075 11.815 8.245 ; 
            RECT 12.105 8.075 12.275 8.245 ; 
            RECT 12.565 8.075 12.735 8.245 ; 
            RECT 13.025 8.075 13.195 8.245 ; 
            RECT 13.485 8.075 13.655 8.245 ; 
            RECT 13.945 8.075 14.115 8.245 ; 
            RECT 14.405 8.075 14.575 8.245 ; 
            RECT 14.865 8.075 15.035 8.245 ; 
            RECT 15.325 8.075 15.495 8.245 ; 
            RECT 8.425 5.355 8.595 5.525 ; 
            RECT 8.885 5.355 9.055 5.525 ; 
            RECT 9.345 5.355 9.515 5.525 ; 
            RECT 9.805 5.355 9.975 5.525 ; 
            RECT 10.265 5.355 10.435 5.525 ; 
            RECT 10.725 5.355 10.895 5.525 ; 
            RECT 11.185 5.355 11.355 5.525 ; 
            RECT 11.645 5.355 11.815 5.525 ; 
            RECT 12.105 5.355 12.275 5.525 ; 
            RECT 12.565 5.355 12.735 5.525 ; 
            RECT 13.025 5.355 13.195 5.525 ; 
            RECT 13.485 5.355 13.655 5.525 ; 
            RECT 13.945 5.355 14.115 5.525 ; 
            RECT 14.405 5.355 14.575 5.525 ; 
            RECT 14.865 5.355 15.035 5.525 ; 
            RECT 15.325 5.355 15.495 5.525 ; 
            RECT 9.575 9.605 9.745 9.775 ; 
            RECT 9.575 6.545 9.745 6.715 ; 
            RECT 10.955 6.545 11.125 6.715 ; 
            RECT 12.335 6.545 12.505 6.715 ; 
            RECT 13.715 6.545 13.885 6.715 ; 
            RECT 8.655 10.115 8.825 10.285 ; 
            RECT 8.655 6.035 8.825 6.205 ; 
            RECT 8.885 7.395 9.055 7.565 ; 
            RECT 9.575 10.115 9.745 10.285 ; 
            RECT 9.575 6.035 9.745 6.205 ; 
            RECT 10.265 9.265 10.435 9.435 ; 
            RECT 10.265 7.395 10.435 7.565 ; 
            RECT 10.495 10.115 10.665 10.285 ; 
            RECT 11.645 9.265 11.815 9.435 ; 
            RECT 11.645 7.395 11.815 7.565 ; 
            RECT 13.025 9.265 13.195 9.435 ; 
            RECT 13.025 7.395 13.195 7.565 ; 
            RECT 14.405 9.265 14.575 9.435 ; 
            RECT 14.405 7.395 14.575 7.565 ; 
        LAYER via ;
            RECT 2.225 1.115 2.375 1.265 ; 
            RECT 2.225 4.175 2.375 4.325 ; 
            RECT 2.915 1.455 3.065 1.605 ; 
            RECT 2.915 3.325 3.065 3.475 ; 
            RECT 9.585 9.615 9.735 9.765 ; 
            RECT 9.585 6.555 9.735 6.705 ; 
            RECT 10.275 9.275 10.425 9.425 ; 
            RECT 10.275 7.405 10.425 7.555 ; 
    END 
END envat_stack_lvt_x8 
END LIBRARY 

