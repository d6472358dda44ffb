VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
SITE cf_dbl
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.46 BY 5.44 ;
END cf_dbl
MACRO cf__cmpffe_1
    CLASS CORE  ;
    FOREIGN cf__cmpffe_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.86 BY 5.44 ;
    SYMMETRY X Y ;
    SITE cf_dbl ;
    PIN I_IN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 1.2  ;
        ANTENNADIFFAREA 0.8225  ;
        PORT 
            LAYER li1 ;
                RECT 3.915 0.925 4.245 1.095 ; 
                RECT 4.075 1.095 4.245 1.275 ; 
                RECT 4.755 0.925 5.085 1.19 ; 
                RECT 4.755 1.19 5.44 1.275 ; 
                RECT 4.915 1.275 5.44 1.36 ; 
                RECT 5.27 1.36 5.44 1.72 ; 
                RECT 6 1.275 11.645 1.445 ; 
                RECT 6.625 0.48 6.975 0.65 ; 
                RECT 6.625 1.19 6.795 1.275 ; 
                RECT 6.805 0.32 6.975 0.48 ; 
                RECT 9.795 1.445 10.965 1.75 ; 
                RECT 10.295 0.32 10.465 1.275 ; 
                RECT 10.295 1.75 10.465 2.4 ; 
                RECT 14.36 1.275 15.735 1.445 ; 
                RECT 16.065 0.48 16.305 0.65 ; 
                RECT 16.065 0.65 16.235 0.7 ; 
                RECT 16.135 0.32 16.305 0.48 ; 
                RECT 16.77 0.85 16.945 0.925 ; 
                RECT 16.77 0.925 17.685 1.02 ; 
                RECT 16.775 1.02 17.685 1.095 ; 
        END 
    END I_IN 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.252  ;
        PORT 
            LAYER li1 ;
                RECT 15.73 4.425 16.06 4.595 ; 
                RECT 15.89 4.335 16.06 4.425 ; 
                RECT 17.16 4.335 17.33 4.425 ; 
                RECT 17.16 4.425 17.49 4.595 ; 
            LAYER met1 ;
                RECT 15.86 4.35 17.36 4.49 ; 
                RECT 17.13 4.275 17.36 4.35 ; 
                RECT 17.13 4.49 17.36 4.565 ; 
        END 
    END D 
    PIN EN_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.9  ;
        PORT 
            LAYER li1 ;
                RECT 0.33 0.925 3.745 1.095 ; 
                RECT 5.255 0.85 7.11 0.925 ; 
                RECT 5.255 0.925 10.125 1.02 ; 
                RECT 6.94 1.02 8.56 1.095 ; 
                RECT 8.39 0.85 10.125 0.925 ; 
                RECT 14.875 0.925 16.6 1.095 ; 
        END 
    END EN_B 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.2394  ;
        PORT 
            LAYER li1 ;
                RECT 17.885 3 18.055 3.16 ; 
                RECT 17.885 3.16 18.275 3.33 ; 
                RECT 17.885 4.675 18.275 4.845 ; 
                RECT 17.885 4.845 18.055 5.16 ; 
                RECT 18.105 3.33 18.275 4.675 ; 
        END 
    END Q 
    PIN VBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.14  ;
        PORT 
            LAYER met2 ;
                RECT 0 0.41 18.86 0.67 ; 
        END 
    END VBIAS 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 18.86 0.24 ; 
                RECT 0 5.2 18.86 5.68 ; 
        END 
    END VGND 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 18.86 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 18.86 0.085 ; 
            RECT 0 5.355 18.86 5.525 ; 
            RECT 0.195 0.32 0.365 0.715 ; 
            RECT 0.195 1.275 0.365 1.58 ; 
            RECT 0.195 1.58 2.58 1.75 ; 
            RECT 0.195 1.75 0.365 2.4 ; 
            RECT 0.195 2.635 0.365 3.33 ; 
            RECT 0.195 4.83 0.365 5.355 ; 
            RECT 0.33 4.425 1.95 4.595 ; 
            RECT 0.625 0.085 0.795 0.65 ; 
            RECT 0.625 2.07 0.795 2.805 ; 
            RECT 0.625 3 0.795 3.655 ; 
            RECT 0.625 3.655 1.02 3.825 ; 
            RECT 0.625 3.825 0.795 4.25 ; 
            RECT 0.625 4.815 0.795 5.16 ; 
            RECT 1.055 2.635 1.225 3.33 ; 
            RECT 1.055 4.83 1.225 5.355 ; 
            RECT 1.19 3.61 1.95 3.78 ; 
            RECT 1.385 3.78 1.555 4.25 ; 
            RECT 1.445 4.815 1.615 4.83 ; 
            RECT 1.445 4.83 1.655 5 ; 
            RECT 1.485 3 1.655 3.13 ; 
            RECT 1.485 3.13 1.775 3.3 ; 
            RECT 1.485 3.3 1.655 3.33 ; 
            RECT 1.485 5 1.655 5.16 ; 
            RECT 1.685 0.32 1.855 0.545 ; 
            RECT 1.685 0.545 1.885 0.715 ; 
            RECT 1.685 1.955 1.92 2.125 ; 
            RECT 1.685 2.125 1.855 2.4 ; 
            RECT 1.78 3.995 2.465 4.165 ; 
            RECT 1.78 4.165 1.95 4.425 ; 
            RECT 1.95 2.635 2.285 2.805 ; 
            RECT 1.95 2.805 2.12 3.33 ; 
            RECT 1.95 4.83 2.12 5.355 ; 
            RECT 2.115 0.32 2.285 0.65 ; 
            RECT 2.115 2.07 2.285 2.635 ; 
            RECT 2.12 4.335 2.29 4.425 ; 
            RECT 2.12 4.425 2.88 4.595 ; 
            RECT 2.295 3.13 2.585 3.33 ; 
            RECT 2.295 3.33 2.465 3.995 ; 
            RECT 2.415 3 2.585 3.13 ; 
            RECT 2.415 4.83 2.635 5 ; 
            RECT 2.415 5 2.585 5.16 ; 
            RECT 2.465 4.815 2.635 4.83 ; 
            RECT 2.515 0.545 2.715 0.715 ; 
            RECT 2.545 0.32 2.715 0.545 ; 
            RECT 2.545 2.07 2.975 2.24 ; 
            RECT 2.545 2.24 2.715 2.4 ; 
            RECT 2.71 1.275 2.975 1.445 ; 
            RECT 2.71 3.61 4.67 3.78 ; 
            RECT 2.71 3.78 2.88 4.425 ; 
            RECT 2.805 1.445 2.975 1.58 ; 
            RECT 2.805 1.58 4.245 1.75 ; 
            RECT 2.805 1.75 2.975 2.07 ; 
            RECT 2.845 2.635 3.015 3.33 ; 
            RECT 2.845 4.83 3.015 5.355 ; 
            RECT 3.06 3.995 3.23 4.425 ; 
            RECT 3.06 4.425 7.135 4.595 ; 
            RECT 3.605 0.085 3.775 0.65 ; 
            RECT 3.605 2.07 4.245 2.24 ; 
            RECT 3.605 2.24 3.775 2.4 ; 
            RECT 3.945 0.425 5.055 0.595 ; 
            RECT 4.075 1.75 4.245 1.765 ; 
            RECT 4.205 2.635 4.375 3.33 ; 
            RECT 4.205 4.83 4.375 5.355 ; 
            RECT 4.415 0.32 4.585 0.425 ; 
            RECT 4.415 0.595 4.585 2.4 ; 
            RECT 4.5 3.78 4.67 4.08 ; 
            RECT 4.5 4.08 5.485 4.25 ; 
            RECT 4.59 3.13 4.835 3.3 ; 
            RECT 4.665 3 4.835 3.13 ; 
            RECT 4.665 3.3 4.835 3.33 ; 
            RECT 4.665 4.83 5.015 5 ; 
            RECT 4.665 5 4.835 5.16 ; 
            RECT 4.755 1.58 5.085 1.75 ; 
            RECT 4.755 1.75 4.925 1.765 ; 
            RECT 4.755 2.07 7.055 2.24 ; 
            RECT 4.845 3.61 5.175 3.78 ; 
            RECT 4.845 3.78 5.015 3.91 ; 
            RECT 5.185 2.635 5.355 3.33 ; 
            RECT 5.185 4.83 5.355 5.355 ; 
            RECT 5.225 0.085 5.395 0.65 ; 
            RECT 5.225 2.24 5.395 2.4 ; 
            RECT 5.345 3.595 5.52 3.61 ; 
            RECT 5.345 3.61 8.265 3.765 ; 
            RECT 5.35 3.765 8.265 3.78 ; 
            RECT 5.525 4.83 5.815 5 ; 
            RECT 5.63 1.19 5.8 1.615 ; 
            RECT 5.63 1.615 9.615 1.785 ; 
            RECT 5.645 3 5.815 3.23 ; 
            RECT 5.645 3.23 5.865 3.4 ; 
            RECT 5.645 5 5.815 5.16 ; 
            RECT 5.695 3.995 5.865 4.425 ; 
            RECT 6.015 0.085 6.185 0.65 ; 
            RECT 6.075 2.635 6.245 3.33 ; 
            RECT 6.075 4.83 6.245 5.355 ; 
            RECT 6.46 4.83 6.675 5 ; 
            RECT 6.505 3 6.675 3.23 ; 
            RECT 6.505 3.23 6.715 3.4 ; 
            RECT 6.505 5 6.675 5.16 ; 
            RECT 6.805 2.24 6.975 2.4 ; 
            RECT 6.935 2.635 7.405 2.805 ; 
            RECT 6.935 2.805 7.105 3.33 ; 
            RECT 6.935 4.83 7.105 5.355 ; 
            RECT 6.965 3.995 16.4 4.165 ; 
            RECT 6.965 4.165 7.135 4.425 ; 
            RECT 7.235 0.085 7.405 0.65 ; 
            RECT 7.235 2.07 7.405 2.635 ; 
            RECT 7.585 2.07 7.835 2.24 ; 
            RECT 7.615 2.635 7.785 3.33 ; 
            RECT 7.615 4.83 7.785 5.355 ; 
            RECT 7.665 0.32 7.835 0.41 ; 
            RECT 7.665 0.41 7.905 0.58 ; 
            RECT 7.665 0.58 7.835 0.65 ; 
            RECT 7.665 2.24 7.835 2.4 ; 
            RECT 8.095 0.085 8.265 0.65 ; 
            RECT 8.095 2.07 8.265 2.805 ; 
            RECT 8.095 3.16 8.585 3.3 ; 
            RECT 8.095 3.3 8.465 3.33 ; 
            RECT 8.095 3.33 8.265 3.61 ; 
            RECT 8.295 3 8.465 3.13 ; 
            RECT 8.295 3.13 8.585 3.16 ; 
            RECT 8.295 4.83 8.465 5.355 ; 
            RECT 8.445 0.41 8.695 0.48 ; 
            RECT 8.445 0.48 9.415 0.58 ; 
            RECT 8.445 2.07 10.125 2.24 ; 
            RECT 8.445 3.57 8.615 3.61 ; 
            RECT 8.445 3.61 11.535 3.655 ; 
            RECT 8.445 3.655 13.26 3.78 ; 
            RECT 8.445 4.425 11.535 4.595 ; 
            RECT 8.525 0.32 8.695 0.41 ; 
            RECT 8.525 0.58 9.415 0.65 ; 
            RECT 8.525 2.24 8.695 2.4 ; 
            RECT 8.755 2.635 8.925 3.33 ; 
            RECT 8.755 4.595 8.925 5.355 ; 
            RECT 9.095 3.13 9.385 3.3 ; 
            RECT 9.215 3 9.385 3.13 ; 
            RECT 9.215 3.3 9.385 3.33 ; 
            RECT 9.215 4.83 9.385 5.355 ; 
            RECT 9.585 0.085 9.755 0.65 ; 
            RECT 9.585 2.24 9.755 2.4 ; 
            RECT 9.675 2.635 9.845 3.33 ; 
            RECT 9.675 4.83 9.845 5.355 ; 
            RECT 10.02 3.13 10.305 3.3 ; 
            RECT 10.135 3 10.305 3.13 ; 
            RECT 10.135 3.3 10.305 3.33 ; 
            RECT 10.135 4.83 10.305 5.355 ; 
            RECT 10.595 2.635 10.765 3.33 ; 
            RECT 10.595 4.83 10.765 5.355 ; 
            RECT 10.635 0.48 10.805 0.85 ; 
            RECT 10.635 0.85 11.985 1.02 ; 
            RECT 10.635 2.07 11.175 2.24 ; 
            RECT 10.94 3.13 11.225 3.3 ; 
            RECT 11.005 0.085 11.175 0.65 ; 
            RECT 11.005 2.24 11.175 2.4 ; 
            RECT 11.055 3 11.225 3.13 ; 
            RECT 11.055 3.3 11.225 3.33 ; 
            RECT 11.055 4.83 11.225 5.355 ; 
            RECT 11.365 3.78 13.26 3.825 ; 
            RECT 11.515 2.635 11.685 3.33 ; 
            RECT 11.515 4.83 11.685 5.355 ; 
            RECT 11.815 0.48 12.325 0.58 ; 
            RECT 11.815 0.58 12.235 0.65 ; 
            RECT 11.815 0.65 11.985 0.85 ; 
            RECT 11.815 1.02 11.985 2.07 ; 
            RECT 11.815 2.07 12.235 2.24 ; 
            RECT 11.9 2.24 12.235 2.4 ; 
            RECT 11.9 2.4 12.07 3.4 ; 
            RECT 12.065 0.32 12.235 0.41 ; 
            RECT 12.065 0.41 12.325 0.48 ; 
            RECT 12.155 0.925 14.68 1.095 ; 
            RECT 12.155 1.095 12.325 1.87 ; 
            RECT 12.495 0.085 12.665 0.65 ; 
            RECT 12.495 2.07 12.665 2.805 ; 
            RECT 12.63 1.58 14.25 1.615 ; 
            RECT 12.63 1.615 15.47 1.7 ; 
            RECT 12.63 1.7 17.685 1.75 ; 
            RECT 12.665 4.335 12.835 4.83 ; 
            RECT 12.665 4.83 13.045 5 ; 
            RECT 12.835 0.41 13.095 0.58 ; 
            RECT 12.835 1.955 13.095 2.125 ; 
            RECT 12.875 3 13.045 3.16 ; 
            RECT 12.875 3.16 13.125 3.33 ; 
            RECT 12.875 5 13.045 5.16 ; 
            RECT 12.925 0.32 13.095 0.41 ; 
            RECT 12.925 0.58 13.095 0.65 ; 
            RECT 12.925 2.125 13.095 2.4 ; 
            RECT 12.955 3.33 13.125 3.4 ; 
            RECT 13.01 4.425 13.34 4.455 ; 
            RECT 13.01 4.455 13.36 4.595 ; 
            RECT 13.17 4.595 13.36 4.625 ; 
            RECT 13.305 2.635 13.525 2.805 ; 
            RECT 13.305 2.805 13.475 3.33 ; 
            RECT 13.305 4.83 13.475 5.355 ; 
            RECT 13.355 0.085 13.525 0.65 ; 
            RECT 13.355 2.07 13.525 2.635 ; 
            RECT 13.44 3.61 13.77 3.78 ; 
            RECT 13.47 3.57 13.64 3.61 ; 
            RECT 13.57 4.335 15.555 4.505 ; 
            RECT 13.65 4.83 15.385 5 ; 
            RECT 13.755 0.41 13.955 0.58 ; 
            RECT 13.755 1.955 13.955 2.125 ; 
            RECT 13.785 0.32 13.955 0.41 ; 
            RECT 13.785 0.58 13.955 0.65 ; 
            RECT 13.785 2.125 13.955 2.23 ; 
            RECT 13.785 2.23 14.025 2.4 ; 
            RECT 13.855 2.4 14.025 3.3 ; 
            RECT 13.94 3.61 14.27 3.78 ; 
            RECT 13.94 3.78 14.11 3.995 ; 
            RECT 13.94 4.505 14.27 4.595 ; 
            RECT 14.08 1.75 16.01 1.785 ; 
            RECT 14.215 0.085 14.385 0.65 ; 
            RECT 14.215 2.07 14.385 2.805 ; 
            RECT 14.235 3 14.405 3.16 ; 
            RECT 14.235 3.16 14.62 3.33 ; 
            RECT 14.235 5 14.405 5.16 ; 
            RECT 14.45 3.33 14.62 3.825 ; 
            RECT 14.45 4.675 14.62 4.83 ; 
            RECT 14.615 0.41 14.815 0.545 ; 
            RECT 14.615 0.545 15.385 0.58 ; 
            RECT 14.645 0.32 14.815 0.41 ; 
            RECT 14.645 0.58 15.385 0.715 ; 
            RECT 14.645 1.955 15.13 2.125 ; 
            RECT 14.645 2.125 14.815 2.4 ; 
            RECT 15.215 2.295 15.47 2.465 ; 
            RECT 15.215 2.465 15.385 3.655 ; 
            RECT 15.215 3.655 16.99 3.78 ; 
            RECT 15.215 3.78 16.4 3.825 ; 
            RECT 15.3 1.785 16.01 1.87 ; 
            RECT 15.3 1.87 15.47 2.295 ; 
            RECT 15.595 2.635 15.875 2.805 ; 
            RECT 15.595 2.805 15.765 3.33 ; 
            RECT 15.595 4.83 15.765 5.355 ; 
            RECT 15.705 0.085 15.875 0.65 ; 
            RECT 15.705 2.07 15.875 2.635 ; 
            RECT 15.84 1.58 17.685 1.7 ; 
            RECT 15.97 3.13 16.305 3.3 ; 
            RECT 15.97 4.83 17.285 5 ; 
            RECT 16.135 2.07 16.385 2.24 ; 
            RECT 16.135 2.24 16.305 3.13 ; 
            RECT 16.23 3.61 16.99 3.655 ; 
            RECT 16.23 4.165 16.4 4.425 ; 
            RECT 16.23 4.425 16.99 4.595 ; 
            RECT 16.525 3 16.695 3.16 ; 
            RECT 16.525 3.16 17.285 3.33 ; 
            RECT 16.525 5 16.695 5.16 ; 
            RECT 16.565 0.085 16.735 0.65 ; 
            RECT 16.565 2.07 16.735 2.805 ; 
            RECT 16.905 2.07 17.315 2.24 ; 
            RECT 17.145 0.32 17.315 0.715 ; 
            RECT 17.145 2.24 17.315 2.4 ; 
            RECT 17.16 3.61 17.92 3.78 ; 
            RECT 17.455 2.635 17.895 2.805 ; 
            RECT 17.455 2.805 17.625 3.33 ; 
            RECT 17.455 4.83 17.625 5.355 ; 
            RECT 17.67 3.78 17.84 4.505 ; 
            RECT 17.725 0.085 17.895 0.65 ; 
            RECT 17.725 2.07 17.895 2.635 ; 
            RECT 18.52 0.085 18.69 5.355 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.195 0.545 0.365 0.715 ; 
            RECT 0.195 1.275 0.365 1.445 ; 
            RECT 0.195 2.635 0.365 2.805 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
            RECT 0.625 2.635 0.795 2.805 ; 
            RECT 0.625 4.08 0.795 4.25 ; 
            RECT 0.625 4.815 0.795 4.985 ; 
            RECT 0.85 3.655 1.02 3.825 ; 
            RECT 1.055 2.635 1.225 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.385 4.08 1.555 4.25 ; 
            RECT 1.445 4.815 1.615 4.985 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
            RECT 1.605 3.13 1.775 3.3 ; 
            RECT 1.715 0.545 1.885 0.715 ; 
            RECT 1.75 1.955 1.92 2.125 ; 
            RECT 1.95 2.635 2.12 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 5.355 2.155 5.525 ; 
            RECT 2.115 0.455 2.285 0.625 ; 
            RECT 2.12 4.335 2.29 4.505 ; 
            RECT 2.295 3.13 2.465 3.3 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 5.355 2.615 5.525 ; 
            RECT 2.465 4.815 2.635 4.985 ; 
            RECT 2.515 0.545 2.685 0.715 ; 
            RECT 2.71 1.275 2.88 1.445 ; 
            RECT 2.845 2.635 3.015 2.805 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 5.355 3.075 5.525 ; 
            RECT 3.06 3.995 3.23 4.165 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 5.355 3.535 5.525 ; 
            RECT 3.575 0.925 3.745 1.095 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 5.355 3.995 5.525 ; 
            RECT 3.945 0.425 4.115 0.595 ; 
            RECT 4.075 1.105 4.245 1.275 ; 
            RECT 4.075 1.595 4.245 1.765 ; 
            RECT 4.075 2.07 4.245 2.24 ; 
            RECT 4.205 2.635 4.375 2.805 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 5.355 4.455 5.525 ; 
            RECT 4.59 3.13 4.76 3.3 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 5.355 4.915 5.525 ; 
            RECT 4.755 1.105 4.925 1.275 ; 
            RECT 4.755 1.595 4.925 1.765 ; 
            RECT 4.755 2.07 4.925 2.24 ; 
            RECT 4.845 3.74 5.015 3.91 ; 
            RECT 4.845 4.83 5.015 5 ; 
            RECT 4.885 0.425 5.055 0.595 ; 
            RECT 5.185 2.635 5.355 2.805 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 5.355 5.375 5.525 ; 
            RECT 5.255 0.85 5.425 1.02 ; 
            RECT 5.27 1.55 5.44 1.72 ; 
            RECT 5.315 4.08 5.485 4.25 ; 
            RECT 5.345 3.595 5.515 3.765 ; 
            RECT 5.525 4.83 5.695 5 ; 
            RECT 5.63 1.19 5.8 1.36 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 5.355 5.835 5.525 ; 
            RECT 5.695 3.23 5.865 3.4 ; 
            RECT 5.695 3.995 5.865 4.165 ; 
            RECT 6 1.275 6.17 1.445 ; 
            RECT 6.075 2.635 6.245 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 5.355 6.295 5.525 ; 
            RECT 6.46 4.83 6.63 5 ; 
            RECT 6.545 3.23 6.715 3.4 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 5.355 6.755 5.525 ; 
            RECT 6.625 0.48 6.795 0.65 ; 
            RECT 6.625 1.19 6.795 1.36 ; 
            RECT 6.885 2.07 7.055 2.24 ; 
            RECT 6.935 2.635 7.105 2.805 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 5.355 7.215 5.525 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
            RECT 7.585 2.07 7.755 2.24 ; 
            RECT 7.615 2.635 7.785 2.805 ; 
            RECT 7.735 0.41 7.905 0.58 ; 
            RECT 7.965 -0.085 8.135 0.085 ; 
            RECT 7.965 5.355 8.135 5.525 ; 
            RECT 8.095 2.635 8.265 2.805 ; 
            RECT 8.415 3.13 8.585 3.3 ; 
            RECT 8.425 -0.085 8.595 0.085 ; 
            RECT 8.425 5.355 8.595 5.525 ; 
            RECT 8.445 0.41 8.615 0.58 ; 
            RECT 8.445 2.07 8.615 2.24 ; 
            RECT 8.445 3.57 8.615 3.74 ; 
            RECT 8.755 2.635 8.925 2.805 ; 
            RECT 8.885 -0.085 9.055 0.085 ; 
            RECT 8.885 5.355 9.055 5.525 ; 
            RECT 9.095 3.13 9.265 3.3 ; 
            RECT 9.245 0.48 9.415 0.65 ; 
            RECT 9.345 -0.085 9.515 0.085 ; 
            RECT 9.345 5.355 9.515 5.525 ; 
            RECT 9.445 1.615 9.615 1.785 ; 
            RECT 9.675 2.635 9.845 2.805 ; 
            RECT 9.805 -0.085 9.975 0.085 ; 
            RECT 9.805 5.355 9.975 5.525 ; 
            RECT 9.955 0.85 10.125 1.02 ; 
            RECT 9.955 2.07 10.125 2.24 ; 
            RECT 10.02 3.13 10.19 3.3 ; 
            RECT 10.265 -0.085 10.435 0.085 ; 
            RECT 10.265 5.355 10.435 5.525 ; 
            RECT 10.595 2.635 10.765 2.805 ; 
            RECT 10.635 0.48 10.805 0.65 ; 
            RECT 10.635 2.07 10.805 2.24 ; 
            RECT 10.725 -0.085 10.895 0.085 ; 
            RECT 10.725 5.355 10.895 5.525 ; 
            RECT 10.94 3.13 11.11 3.3 ; 
            RECT 11.185 -0.085 11.355 0.085 ; 
            RECT 11.185 5.355 11.355 5.525 ; 
            RECT 11.475 1.275 11.645 1.445 ; 
            RECT 11.515 2.635 11.685 2.805 ; 
            RECT 11.645 -0.085 11.815 0.085 ; 
            RECT 11.645 5.355 11.815 5.525 ; 
            RECT 11.9 3.23 12.07 3.4 ; 
            RECT 12.105 -0.085 12.275 0.085 ; 
            RECT 12.105 5.355 12.275 5.525 ; 
            RECT 12.155 0.41 12.325 0.58 ; 
            RECT 12.155 1.7 12.325 1.87 ; 
            RECT 12.23 3.655 12.4 3.825 ; 
            RECT 12.495 2.635 12.665 2.805 ; 
            RECT 12.565 -0.085 12.735 0.085 ; 
            RECT 12.565 5.355 12.735 5.525 ; 
            RECT 12.665 4.335 12.835 4.505 ; 
            RECT 12.835 0.41 13.005 0.58 ; 
            RECT 12.835 1.955 13.005 2.125 ; 
            RECT 12.955 3.23 13.125 3.4 ; 
            RECT 13.025 -0.085 13.195 0.085 ; 
            RECT 13.025 5.355 13.195 5.525 ; 
            RECT 13.09 3.655 13.26 3.825 ; 
            RECT 13.19 4.455 13.36 4.625 ; 
            RECT 13.305 2.635 13.475 2.805 ; 
            RECT 13.47 3.57 13.64 3.74 ; 
            RECT 13.485 -0.085 13.655 0.085 ; 
            RECT 13.485 5.355 13.655 5.525 ; 
            RECT 13.57 4.335 13.74 4.505 ; 
            RECT 13.65 4.83 13.82 5 ; 
            RECT 13.755 0.41 13.925 0.58 ; 
            RECT 13.755 1.955 13.925 2.125 ; 
            RECT 13.855 3.13 14.025 3.3 ; 
            RECT 13.945 -0.085 14.115 0.085 ; 
            RECT 13.945 5.355 14.115 5.525 ; 
            RECT 14.215 2.635 14.385 2.805 ; 
            RECT 14.36 1.275 14.53 1.445 ; 
            RECT 14.405 -0.085 14.575 0.085 ; 
            RECT 14.405 5.355 14.575 5.525 ; 
            RECT 14.45 3.655 14.62 3.825 ; 
            RECT 14.45 4.675 14.62 4.845 ; 
            RECT 14.615 0.41 14.785 0.58 ; 
            RECT 14.865 -0.085 15.035 0.085 ; 
            RECT 14.865 5.355 15.035 5.525 ; 
            RECT 14.875 0.925 15.045 1.095 ; 
            RECT 14.96 1.955 15.13 2.125 ; 
            RECT 15.215 0.545 15.385 0.715 ; 
            RECT 15.215 4.83 15.385 5 ; 
            RECT 15.325 -0.085 15.495 0.085 ; 
            RECT 15.325 5.355 15.495 5.525 ; 
            RECT 15.385 3.655 15.555 3.825 ; 
            RECT 15.385 4.335 15.555 4.505 ; 
            RECT 15.565 1.275 15.735 1.445 ; 
            RECT 15.595 2.635 15.765 2.805 ; 
            RECT 15.785 -0.085 15.955 0.085 ; 
            RECT 15.785 5.355 15.955 5.525 ; 
            RECT 15.89 4.335 16.06 4.505 ; 
            RECT 15.97 3.13 16.14 3.3 ; 
            RECT 15.97 4.83 16.14 5 ; 
            RECT 16.065 0.53 16.235 0.7 ; 
            RECT 16.215 2.07 16.385 2.24 ; 
            RECT 16.245 -0.085 16.415 0.085 ; 
            RECT 16.245 5.355 16.415 5.525 ; 
            RECT 16.565 2.635 16.735 2.805 ; 
            RECT 16.705 -0.085 16.875 0.085 ; 
            RECT 16.705 5.355 16.875 5.525 ; 
            RECT 16.77 0.85 16.94 1.02 ; 
            RECT 16.905 2.07 17.075 2.24 ; 
            RECT 17.115 3.16 17.285 3.33 ; 
            RECT 17.115 4.83 17.285 5 ; 
            RECT 17.145 0.545 17.315 0.715 ; 
            RECT 17.16 3.61 17.33 3.78 ; 
            RECT 17.16 4.335 17.33 4.505 ; 
            RECT 17.165 -0.085 17.335 0.085 ; 
            RECT 17.165 5.355 17.335 5.525 ; 
            RECT 17.455 2.635 17.625 2.805 ; 
            RECT 17.625 -0.085 17.795 0.085 ; 
            RECT 17.625 5.355 17.795 5.525 ; 
            RECT 17.67 4.335 17.84 4.505 ; 
            RECT 18.085 -0.085 18.255 0.085 ; 
            RECT 18.085 5.355 18.255 5.525 ; 
            RECT 18.545 -0.085 18.715 0.085 ; 
            RECT 18.545 5.355 18.715 5.525 ; 
        LAYER met1 ;
            RECT 0.165 0.485 0.395 0.775 ; 
            RECT 0.165 1.215 0.395 1.505 ; 
            RECT 0.21 0.775 0.35 1.215 ; 
            RECT 0.595 4.02 0.96 4.025 ; 
            RECT 0.595 4.025 0.825 4.31 ; 
            RECT 0.595 4.755 0.825 4.83 ; 
            RECT 0.595 4.83 1.645 4.97 ; 
            RECT 0.595 4.97 0.825 5.045 ; 
            RECT 0.64 4.31 0.78 4.755 ; 
            RECT 0.685 3.88 1.05 3.885 ; 
            RECT 0.685 3.885 0.96 4.02 ; 
            RECT 0.82 3.595 1.05 3.67 ; 
            RECT 0.82 3.67 3.215 3.81 ; 
            RECT 0.82 3.81 1.05 3.88 ; 
            RECT 1.355 4.02 1.585 4.31 ; 
            RECT 1.4 4.31 1.585 4.35 ; 
            RECT 1.4 4.35 2.32 4.49 ; 
            RECT 1.415 4.755 1.645 4.83 ; 
            RECT 1.415 4.97 1.645 5.045 ; 
            RECT 1.545 3.1 1.835 3.145 ; 
            RECT 1.545 3.145 5.5 3.285 ; 
            RECT 1.545 3.285 1.835 3.33 ; 
            RECT 1.685 0.485 1.915 0.775 ; 
            RECT 1.72 1.895 1.95 1.97 ; 
            RECT 1.72 1.97 3.385 2.11 ; 
            RECT 1.72 2.11 1.95 2.185 ; 
            RECT 1.73 0.775 1.915 0.865 ; 
            RECT 1.73 0.865 2.67 1.005 ; 
            RECT 2.07 0.38 2.33 0.7 ; 
            RECT 2.09 4.275 2.32 4.35 ; 
            RECT 2.09 4.49 2.32 4.565 ; 
            RECT 2.235 3.1 2.525 3.145 ; 
            RECT 2.235 3.285 2.525 3.33 ; 
            RECT 2.435 4.755 2.665 4.83 ; 
            RECT 2.435 4.83 3.555 4.97 ; 
            RECT 2.435 4.97 2.665 5.045 ; 
            RECT 2.485 0.485 2.715 0.775 ; 
            RECT 2.485 0.775 2.67 0.865 ; 
            RECT 2.53 1.005 2.67 1.215 ; 
            RECT 2.53 1.215 2.91 1.43 ; 
            RECT 2.68 1.43 2.91 1.505 ; 
            RECT 3.03 3.81 3.215 3.935 ; 
            RECT 3.03 3.935 3.26 4.225 ; 
            RECT 3.245 0.44 4.175 0.58 ; 
            RECT 3.245 0.58 3.385 1.97 ; 
            RECT 3.415 3.285 3.555 4.83 ; 
            RECT 3.545 0.865 5.455 0.92 ; 
            RECT 3.545 0.92 3.775 1.155 ; 
            RECT 3.59 0.78 5.41 0.79 ; 
            RECT 3.59 0.79 5.455 0.865 ; 
            RECT 3.885 0.395 4.175 0.44 ; 
            RECT 3.885 0.58 4.175 0.625 ; 
            RECT 4.015 1.075 4.305 1.12 ; 
            RECT 4.015 1.12 4.985 1.26 ; 
            RECT 4.015 1.26 4.305 1.305 ; 
            RECT 4.015 1.565 4.305 1.61 ; 
            RECT 4.015 1.61 4.985 1.75 ; 
            RECT 4.015 1.75 4.305 1.795 ; 
            RECT 4.045 2.01 4.275 2.085 ; 
            RECT 4.045 2.085 4.955 2.225 ; 
            RECT 4.045 2.225 4.275 2.3 ; 
            RECT 4.53 3.1 4.82 3.145 ; 
            RECT 4.53 3.285 4.82 3.33 ; 
            RECT 4.695 1.075 4.985 1.12 ; 
            RECT 4.695 1.26 4.985 1.305 ; 
            RECT 4.695 1.565 4.985 1.61 ; 
            RECT 4.695 1.75 4.985 1.795 ; 
            RECT 4.725 2.01 4.955 2.085 ; 
            RECT 4.725 2.225 4.955 2.3 ; 
            RECT 4.815 3.68 5.045 3.97 ; 
            RECT 4.815 4.77 5.045 4.845 ; 
            RECT 4.815 4.845 12.385 4.985 ; 
            RECT 4.815 4.985 5.045 5.06 ; 
            RECT 4.825 0.395 5.115 0.44 ; 
            RECT 4.825 0.44 5.785 0.58 ; 
            RECT 4.825 0.58 5.115 0.625 ; 
            RECT 4.86 3.97 5 4.77 ; 
            RECT 5.225 0.92 5.455 1.08 ; 
            RECT 5.24 1.49 5.47 1.565 ; 
            RECT 5.24 1.565 6.155 1.705 ; 
            RECT 5.24 1.705 5.47 1.78 ; 
            RECT 5.285 4.02 5.515 4.31 ; 
            RECT 5.315 3.535 5.545 3.825 ; 
            RECT 5.33 4.31 5.515 4.41 ; 
            RECT 5.33 4.41 12.055 4.55 ; 
            RECT 5.36 3.285 5.5 3.535 ; 
            RECT 5.495 4.77 5.725 4.845 ; 
            RECT 5.495 4.985 5.725 5.06 ; 
            RECT 5.6 1.13 5.83 1.42 ; 
            RECT 5.645 0.58 5.785 1.13 ; 
            RECT 5.665 3.17 5.895 3.46 ; 
            RECT 5.665 3.935 5.895 4.225 ; 
            RECT 5.71 3.46 5.85 3.935 ; 
            RECT 5.97 1.215 6.2 1.505 ; 
            RECT 5.97 1.505 6.155 1.565 ; 
            RECT 6.43 4.77 6.66 4.845 ; 
            RECT 6.43 4.985 6.66 5.06 ; 
            RECT 6.515 3.17 6.745 3.46 ; 
            RECT 6.56 3.46 6.745 3.585 ; 
            RECT 6.56 3.585 8.645 3.725 ; 
            RECT 6.595 0.42 6.825 0.71 ; 
            RECT 6.595 1.13 6.825 1.42 ; 
            RECT 6.64 0.71 6.78 1.13 ; 
            RECT 6.855 2.01 7.085 2.085 ; 
            RECT 6.855 2.085 8.645 2.225 ; 
            RECT 6.855 2.225 7.085 2.3 ; 
            RECT 7.555 2.01 7.785 2.085 ; 
            RECT 7.555 2.225 7.785 2.3 ; 
            RECT 7.675 0.38 7.965 0.425 ; 
            RECT 7.675 0.425 8.675 0.565 ; 
            RECT 7.675 0.565 7.965 0.61 ; 
            RECT 8.355 3.1 8.645 3.145 ; 
            RECT 8.355 3.145 11.17 3.285 ; 
            RECT 8.355 3.285 8.645 3.33 ; 
            RECT 8.385 0.38 8.675 0.425 ; 
            RECT 8.385 0.565 8.675 0.61 ; 
            RECT 8.415 2.01 8.645 2.085 ; 
            RECT 8.415 2.225 8.645 2.3 ; 
            RECT 8.415 3.51 8.645 3.585 ; 
            RECT 8.415 3.725 8.645 3.8 ; 
            RECT 9.035 3.1 9.325 3.145 ; 
            RECT 9.035 3.285 9.325 3.33 ; 
            RECT 9.215 0.42 9.445 0.495 ; 
            RECT 9.215 0.495 10.835 0.635 ; 
            RECT 9.215 0.635 9.445 0.71 ; 
            RECT 9.415 1.555 9.645 1.845 ; 
            RECT 9.46 1.205 11.29 1.345 ; 
            RECT 9.46 1.345 9.6 1.555 ; 
            RECT 9.895 0.82 10.185 0.865 ; 
            RECT 9.895 0.865 15.075 1.005 ; 
            RECT 9.895 1.005 10.185 1.05 ; 
            RECT 9.925 2.01 10.155 2.085 ; 
            RECT 9.925 2.085 10.835 2.225 ; 
            RECT 9.925 2.225 10.155 2.3 ; 
            RECT 9.96 3.1 10.25 3.145 ; 
            RECT 9.96 3.285 10.25 3.33 ; 
            RECT 10.605 0.42 10.835 0.495 ; 
            RECT 10.605 0.635 10.835 0.71 ; 
            RECT 10.605 2.01 10.835 2.085 ; 
            RECT 10.605 2.225 10.835 2.3 ; 
            RECT 10.88 3.1 11.17 3.145 ; 
            RECT 10.88 3.285 11.17 3.33 ; 
            RECT 11.15 1.345 11.29 1.715 ; 
            RECT 11.15 1.715 12.355 1.855 ; 
            RECT 11.445 1.215 11.675 1.29 ; 
            RECT 11.445 1.29 14.56 1.43 ; 
            RECT 11.445 1.43 11.675 1.505 ; 
            RECT 11.87 3.17 12.1 3.46 ; 
            RECT 11.915 3.46 12.055 4.41 ; 
            RECT 12.095 0.38 12.385 0.425 ; 
            RECT 12.095 0.425 14.845 0.565 ; 
            RECT 12.095 0.565 12.385 0.61 ; 
            RECT 12.125 1.64 12.355 1.715 ; 
            RECT 12.125 1.855 12.355 1.93 ; 
            RECT 12.17 1.93 12.355 1.97 ; 
            RECT 12.17 1.97 13.955 2.11 ; 
            RECT 12.2 3.595 12.43 3.885 ; 
            RECT 12.245 3.885 12.385 4.845 ; 
            RECT 12.635 4.275 12.865 4.565 ; 
            RECT 12.68 3.245 13.625 3.385 ; 
            RECT 12.68 3.385 13.185 3.43 ; 
            RECT 12.68 3.43 12.82 4.275 ; 
            RECT 12.775 0.38 13.065 0.425 ; 
            RECT 12.775 0.565 13.065 0.61 ; 
            RECT 12.805 1.895 13.035 1.97 ; 
            RECT 12.805 2.11 13.035 2.185 ; 
            RECT 12.895 3.2 13.185 3.245 ; 
            RECT 13.06 3.595 13.29 3.885 ; 
            RECT 13.105 3.885 13.245 4.095 ; 
            RECT 13.105 4.095 13.725 4.235 ; 
            RECT 13.16 4.395 13.39 4.685 ; 
            RECT 13.205 4.685 13.345 4.845 ; 
            RECT 13.205 4.845 13.85 4.985 ; 
            RECT 13.44 3.385 13.625 3.51 ; 
            RECT 13.44 3.51 13.67 3.8 ; 
            RECT 13.54 4.235 13.725 4.275 ; 
            RECT 13.54 4.275 13.77 4.565 ; 
            RECT 13.62 4.77 13.85 4.845 ; 
            RECT 13.62 4.985 13.85 5.06 ; 
            RECT 13.695 0.38 13.985 0.425 ; 
            RECT 13.695 0.565 13.985 0.61 ; 
            RECT 13.725 1.895 13.955 1.97 ; 
            RECT 13.725 2.11 13.955 2.185 ; 
            RECT 13.795 3.1 14.085 3.145 ; 
            RECT 13.795 3.145 16.2 3.285 ; 
            RECT 13.795 3.285 14.085 3.33 ; 
            RECT 14.33 1.215 14.56 1.29 ; 
            RECT 14.33 1.43 14.56 1.505 ; 
            RECT 14.42 3.595 14.65 3.885 ; 
            RECT 14.42 4.615 14.65 4.905 ; 
            RECT 14.465 3.885 14.605 4.615 ; 
            RECT 14.555 0.38 14.845 0.425 ; 
            RECT 14.555 0.565 14.845 0.61 ; 
            RECT 14.845 1.005 15.075 1.155 ; 
            RECT 14.93 1.895 15.37 2.11 ; 
            RECT 14.93 2.11 15.16 2.185 ; 
            RECT 15.185 0.485 15.415 0.775 ; 
            RECT 15.185 4.77 15.415 4.845 ; 
            RECT 15.185 4.845 16.17 4.985 ; 
            RECT 15.185 4.985 15.415 5.06 ; 
            RECT 15.23 0.775 15.37 1.895 ; 
            RECT 15.355 3.595 15.585 3.885 ; 
            RECT 15.355 4.275 15.585 4.565 ; 
            RECT 15.4 3.885 15.54 4.275 ; 
            RECT 15.535 1.215 15.765 1.505 ; 
            RECT 15.58 0.545 16.925 0.685 ; 
            RECT 15.58 0.685 15.72 1.215 ; 
            RECT 15.86 4.275 16.09 4.35 ; 
            RECT 15.86 4.49 16.09 4.565 ; 
            RECT 15.91 3.1 16.2 3.145 ; 
            RECT 15.91 3.285 16.2 3.33 ; 
            RECT 15.94 4.77 16.17 4.845 ; 
            RECT 15.94 4.985 16.17 5.06 ; 
            RECT 16.005 0.5 16.295 0.545 ; 
            RECT 16.005 0.685 16.295 0.73 ; 
            RECT 16.185 2.01 16.415 2.085 ; 
            RECT 16.185 2.085 17.3 2.225 ; 
            RECT 16.185 2.225 16.415 2.3 ; 
            RECT 16.74 0.685 16.925 0.79 ; 
            RECT 16.74 0.79 16.97 1.08 ; 
            RECT 16.875 2.01 17.3 2.085 ; 
            RECT 16.875 2.225 17.105 2.3 ; 
            RECT 17.055 4.8 17.345 4.845 ; 
            RECT 17.055 4.845 17.825 4.985 ; 
            RECT 17.055 4.985 17.345 5.03 ; 
            RECT 17.085 3.1 17.315 3.39 ; 
            RECT 17.115 0.485 17.345 0.775 ; 
            RECT 17.13 3.55 17.36 3.84 ; 
            RECT 17.16 0.775 17.3 2.01 ; 
            RECT 17.175 3.39 17.315 3.55 ; 
            RECT 17.64 4.275 17.87 4.565 ; 
            RECT 17.685 4.565 17.825 4.845 ; 
    END 
END cf__cmpffe_1 
MACRO cf__cmbias_1
    CLASS CORE  ;
    FOREIGN cf__cmbias_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.82 BY 5.44 ;
    SYMMETRY X Y ;
    SITE cf_dbl ;
    PIN VBIAS 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.5  ;
        ANTENNADIFFAREA 0.4325  ;
        PORT 
            LAYER met2 ;
                RECT 0 0.41 7.82 0.67 ; 
        END 
    END VBIAS 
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
                RECT 0 0 7.82 0.735 ; 
                RECT 0 4.785 7.82 5.44 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 7.82 2.72 ; 
                RECT 0 2.72 7.82 4.135 ; 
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
            RECT 0 5.355 7.82 5.525 ; 
            RECT 0.195 0.32 0.365 0.545 ; 
            RECT 0.195 0.545 5.145 0.715 ; 
            RECT 0.195 2.07 0.365 2.975 ; 
            RECT 0.195 2.975 4.685 3.145 ; 
            RECT 0.655 0.925 7.225 1.095 ; 
            RECT 0.655 1.275 0.825 1.58 ; 
            RECT 0.655 1.58 4.225 1.75 ; 
            RECT 1.275 2.07 1.445 2.805 ; 
            RECT 2.355 2.07 2.525 2.975 ; 
            RECT 3.435 2.07 3.605 2.805 ; 
            RECT 4.515 2.07 4.685 2.605 ; 
            RECT 4.515 2.605 6.845 2.775 ; 
            RECT 4.515 2.775 4.685 2.975 ; 
            RECT 4.975 1.275 5.145 1.58 ; 
            RECT 4.975 1.58 6.385 1.75 ; 
            RECT 5.595 1.75 5.765 2.4 ; 
            RECT 6.675 0.085 6.845 0.65 ; 
            RECT 6.675 2.07 6.845 2.605 ; 
            RECT 7.055 1.095 7.225 2.52 ; 
            RECT 7.48 0.085 7.65 5.355 ; 
        LAYER mcon ;
            RECT 0.145 -0.085 0.315 0.085 ; 
            RECT 0.145 5.355 0.315 5.525 ; 
            RECT 0.195 0.455 0.365 0.625 ; 
            RECT 0.605 -0.085 0.775 0.085 ; 
            RECT 0.605 5.355 0.775 5.525 ; 
            RECT 0.655 1.275 0.825 1.445 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.275 2.635 1.445 2.805 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 5.355 2.155 5.525 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 5.355 2.615 5.525 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 5.355 3.075 5.525 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 5.355 3.535 5.525 ; 
            RECT 3.435 2.635 3.605 2.805 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 5.355 3.995 5.525 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 5.355 4.455 5.525 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 5.355 4.915 5.525 ; 
            RECT 4.975 0.545 5.145 0.715 ; 
            RECT 4.975 1.275 5.145 1.445 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 5.355 5.375 5.525 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 5.355 5.835 5.525 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 5.355 6.295 5.525 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 5.355 6.755 5.525 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 5.355 7.215 5.525 ; 
            RECT 7.055 2.35 7.225 2.52 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
        LAYER met1 ;
            RECT 0.15 0.38 0.41 0.7 ; 
            RECT 0.625 1.215 0.855 1.505 ; 
            RECT 0.67 0.24 0.81 1.215 ; 
            RECT 4.945 0.485 5.175 0.775 ; 
            RECT 4.945 1.215 5.175 1.505 ; 
            RECT 4.99 0.775 5.13 1.215 ; 
            RECT 7.025 2.29 7.255 2.48 ; 
    END 
END cf__cmbias_1 
END LIBRARY 

