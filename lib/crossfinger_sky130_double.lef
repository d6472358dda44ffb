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
        PORT 
            LAYER li1 ;
                RECT 3.915 0.925 4.245 1.095 ; 
                RECT 4.045 0.545 4.215 0.925 ; 
                RECT 4.755 0.545 4.925 0.925 ; 
                RECT 4.755 0.925 5.375 1.095 ; 
                RECT 5.205 1.095 5.375 1.275 ; 
                RECT 5.205 1.275 10.465 1.445 ; 
                RECT 5.61 0.48 6.455 0.65 ; 
                RECT 6.285 0.32 6.455 0.48 ; 
                RECT 9.795 1.445 10.465 1.58 ; 
                RECT 9.795 1.58 11.67 1.615 ; 
                RECT 9.795 1.615 10.965 1.75 ; 
                RECT 10.295 0.32 10.465 1.275 ; 
                RECT 10.295 1.75 10.465 2.4 ; 
                RECT 10.795 1.445 11.67 1.58 ; 
                RECT 16.135 0.32 16.305 0.51 ; 
                RECT 16.135 0.51 16.335 0.68 ; 
                RECT 16.775 0.925 17.685 1.095 ; 
                RECT 16.775 1.095 16.945 1.36 ; 
            LAYER met1 ;
                RECT 4.015 0.485 4.245 0.56 ; 
                RECT 4.015 0.56 5.81 0.635 ; 
                RECT 4.015 0.635 4.955 0.7 ; 
                RECT 4.015 0.7 4.245 0.775 ; 
                RECT 4.725 0.485 4.955 0.495 ; 
                RECT 4.725 0.495 5.81 0.56 ; 
                RECT 4.725 0.7 4.955 0.775 ; 
                RECT 5.58 0.42 5.81 0.495 ; 
                RECT 5.58 0.635 5.81 0.71 ; 
                RECT 11.47 1.385 14.8 1.43 ; 
                RECT 11.47 1.43 11.7 1.675 ; 
                RECT 11.515 1.29 14.8 1.385 ; 
                RECT 14.66 1.43 14.8 2.165 ; 
                RECT 14.66 2.165 16.93 2.305 ; 
                RECT 16.135 0.45 16.365 0.525 ; 
                RECT 16.135 0.525 16.93 0.665 ; 
                RECT 16.135 0.665 16.365 0.74 ; 
                RECT 16.745 1.13 16.975 1.42 ; 
                RECT 16.79 0.665 16.93 1.13 ; 
                RECT 16.79 1.42 16.93 2.165 ; 
        END 
    END I_IN 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 10.92 4.425 11.25 4.595 ; 
                RECT 11.08 4.395 11.25 4.425 ; 
                RECT 12.35 4.395 12.52 4.425 ; 
                RECT 12.35 4.425 12.68 4.595 ; 
            LAYER met1 ;
                RECT 11.05 4.335 11.28 4.41 ; 
                RECT 11.05 4.41 12.55 4.55 ; 
                RECT 11.05 4.55 11.28 4.625 ; 
                RECT 12.32 4.335 12.55 4.41 ; 
                RECT 12.32 4.55 12.55 4.625 ; 
        END 
    END D 
    PIN EN_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.925 3.745 1.065 ; 
                RECT 0.33 1.065 0.66 1.095 ; 
                RECT 0.49 0.895 3.745 0.925 ; 
                RECT 5.545 0.91 6.59 0.925 ; 
                RECT 5.545 0.925 10.125 1.08 ; 
                RECT 6.42 1.08 10.125 1.095 ; 
                RECT 14.875 0.925 16.6 1.095 ; 
            LAYER met1 ;
                RECT 3.545 0.835 3.775 0.925 ; 
                RECT 3.545 0.925 5.745 1.065 ; 
                RECT 3.545 1.065 3.775 1.125 ; 
                RECT 5.515 0.85 5.745 0.925 ; 
                RECT 5.515 1.065 5.745 1.14 ; 
                RECT 9.925 0.865 10.155 0.94 ; 
                RECT 9.925 0.94 15.075 1.08 ; 
                RECT 9.925 1.08 10.155 1.155 ; 
                RECT 14.845 0.865 15.075 0.94 ; 
                RECT 14.845 1.08 15.075 1.155 ; 
        END 
    END EN_B 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 13.075 3 13.245 3.4 ; 
                RECT 13.075 4.335 13.245 5.16 ; 
            LAYER met1 ;
                RECT 13.045 3.17 13.275 3.46 ; 
                RECT 13.045 4.275 13.275 4.565 ; 
                RECT 13.09 3.46 13.23 4.275 ; 
        END 
    END Q 
    PIN VBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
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
            RECT 0.625 3 0.795 3.64 ; 
            RECT 0.625 3.64 1.02 3.81 ; 
            RECT 0.625 3.81 0.795 4.25 ; 
            RECT 0.625 4.815 0.795 5.16 ; 
            RECT 1.055 2.635 1.225 3.33 ; 
            RECT 1.055 4.83 1.225 5.355 ; 
            RECT 1.19 3.61 1.95 3.78 ; 
            RECT 1.385 3.78 1.555 4.25 ; 
            RECT 1.445 4.815 1.615 4.83 ; 
            RECT 1.445 4.83 1.655 5 ; 
            RECT 1.485 3 1.655 3.16 ; 
            RECT 1.485 3.16 1.775 3.33 ; 
            RECT 1.485 5 1.655 5.16 ; 
            RECT 1.685 0.32 1.855 0.545 ; 
            RECT 1.685 0.545 1.885 0.715 ; 
            RECT 1.685 2.07 1.92 2.24 ; 
            RECT 1.685 2.24 1.855 2.4 ; 
            RECT 1.78 3.995 2.5 4.165 ; 
            RECT 1.78 4.165 1.95 4.425 ; 
            RECT 1.95 2.635 2.285 2.805 ; 
            RECT 1.95 2.805 2.12 3.33 ; 
            RECT 1.95 4.83 2.12 5.355 ; 
            RECT 2.115 0.32 2.285 0.65 ; 
            RECT 2.115 2.07 2.285 2.635 ; 
            RECT 2.12 4.425 2.88 4.595 ; 
            RECT 2.295 3.16 2.585 3.33 ; 
            RECT 2.295 3.33 2.465 3.995 ; 
            RECT 2.415 3 2.585 3.16 ; 
            RECT 2.415 4.83 2.635 5 ; 
            RECT 2.415 5 2.585 5.16 ; 
            RECT 2.465 4.815 2.635 4.83 ; 
            RECT 2.515 0.545 2.715 0.715 ; 
            RECT 2.545 0.32 2.715 0.545 ; 
            RECT 2.545 2.07 2.975 2.24 ; 
            RECT 2.545 2.24 2.715 2.4 ; 
            RECT 2.71 3.61 5.05 3.78 ; 
            RECT 2.71 3.78 2.88 4.425 ; 
            RECT 2.805 1.275 2.975 1.7 ; 
            RECT 2.805 1.7 3.06 1.87 ; 
            RECT 2.805 1.87 2.975 2.07 ; 
            RECT 2.845 2.635 3.015 3.33 ; 
            RECT 2.845 4.83 3.015 5.355 ; 
            RECT 3.06 3.995 3.23 4.425 ; 
            RECT 3.06 4.425 7.005 4.595 ; 
            RECT 3.23 1.275 3.4 3.61 ; 
            RECT 3.575 1.7 4.245 1.75 ; 
            RECT 3.575 1.75 4.085 1.87 ; 
            RECT 3.605 0.085 3.775 0.65 ; 
            RECT 3.605 2.07 3.775 3.4 ; 
            RECT 3.605 4.08 5.085 4.25 ; 
            RECT 3.915 1.58 4.245 1.7 ; 
            RECT 3.945 2.07 4.585 2.24 ; 
            RECT 4.155 2.635 4.325 3.33 ; 
            RECT 4.155 4.83 4.325 5.355 ; 
            RECT 4.415 0.32 4.585 2.07 ; 
            RECT 4.415 2.24 4.585 2.4 ; 
            RECT 4.505 3.16 4.755 3.33 ; 
            RECT 4.505 3.33 4.675 3.4 ; 
            RECT 4.585 3 4.755 3.16 ; 
            RECT 4.585 4.83 4.875 5 ; 
            RECT 4.585 5 4.755 5.16 ; 
            RECT 4.755 1.58 5.085 1.75 ; 
            RECT 4.76 1.75 4.93 1.87 ; 
            RECT 5.05 2.635 5.22 3.33 ; 
            RECT 5.05 4.83 5.22 5.355 ; 
            RECT 5.22 3.61 5.98 3.78 ; 
            RECT 5.225 0.085 5.395 0.65 ; 
            RECT 5.225 2.07 5.425 2.24 ; 
            RECT 5.225 2.24 5.395 2.4 ; 
            RECT 5.255 1.7 5.425 2.07 ; 
            RECT 5.3 3.78 5.47 4.25 ; 
            RECT 5.395 4.83 5.685 5 ; 
            RECT 5.515 3 5.685 3.23 ; 
            RECT 5.515 3.23 5.7 3.4 ; 
            RECT 5.515 5 5.685 5.16 ; 
            RECT 5.61 1.7 9.38 1.87 ; 
            RECT 5.61 1.87 5.78 2.24 ; 
            RECT 5.945 2.635 6.115 3.33 ; 
            RECT 5.945 4.83 6.115 5.355 ; 
            RECT 6.285 2.07 6.545 2.24 ; 
            RECT 6.285 2.24 6.455 2.4 ; 
            RECT 6.285 3.16 6.545 3.33 ; 
            RECT 6.285 3.33 6.455 4.25 ; 
            RECT 6.285 4.83 6.545 5 ; 
            RECT 6.375 3 6.545 3.16 ; 
            RECT 6.375 5 6.545 5.16 ; 
            RECT 6.63 3.64 7.315 3.81 ; 
            RECT 6.715 0.085 6.885 0.65 ; 
            RECT 6.715 2.07 6.885 2.635 ; 
            RECT 6.715 2.635 6.975 2.805 ; 
            RECT 6.805 2.805 6.975 3.33 ; 
            RECT 6.805 4.83 6.975 5.355 ; 
            RECT 6.835 3.995 7.735 4.165 ; 
            RECT 6.835 4.165 7.005 4.425 ; 
            RECT 7.055 2.07 7.315 2.24 ; 
            RECT 7.115 0.545 7.315 0.715 ; 
            RECT 7.145 0.32 7.315 0.545 ; 
            RECT 7.145 2.24 7.315 3.64 ; 
            RECT 7.575 0.085 7.745 0.65 ; 
            RECT 7.575 2.07 7.745 2.805 ; 
            RECT 7.905 3.16 8.285 3.33 ; 
            RECT 7.905 3.33 8.075 4.425 ; 
            RECT 7.905 4.425 9.01 4.595 ; 
            RECT 7.905 4.595 8.285 4.845 ; 
            RECT 7.975 0.545 8.595 0.62 ; 
            RECT 7.975 0.62 8.175 0.715 ; 
            RECT 7.975 2.07 8.175 2.24 ; 
            RECT 8.005 0.32 8.175 0.45 ; 
            RECT 8.005 0.45 8.595 0.545 ; 
            RECT 8.005 2.24 8.175 2.295 ; 
            RECT 8.005 2.295 9.755 2.465 ; 
            RECT 8.115 3 8.285 3.16 ; 
            RECT 8.115 4.845 8.285 5.16 ; 
            RECT 8.245 3.995 11.59 4.165 ; 
            RECT 8.25 3.61 9.01 3.78 ; 
            RECT 8.545 2.635 8.715 3.33 ; 
            RECT 8.545 4.83 8.715 5.355 ; 
            RECT 8.795 0.085 8.965 0.65 ; 
            RECT 9.095 2.465 9.265 3.33 ; 
            RECT 9.18 3.61 9.51 3.78 ; 
            RECT 9.18 3.78 9.35 3.995 ; 
            RECT 9.18 4.395 10.71 4.505 ; 
            RECT 9.18 4.505 9.51 4.595 ; 
            RECT 9.21 1.87 9.38 2.125 ; 
            RECT 9.34 4.335 10.71 4.395 ; 
            RECT 9.475 3 9.645 3.16 ; 
            RECT 9.475 3.16 9.86 3.33 ; 
            RECT 9.475 4.83 9.725 5 ; 
            RECT 9.475 5 9.645 5.16 ; 
            RECT 9.555 4.76 9.725 4.83 ; 
            RECT 9.585 0.085 9.755 0.65 ; 
            RECT 9.585 2.07 9.755 2.295 ; 
            RECT 9.69 3.33 9.86 3.78 ; 
            RECT 10.13 2.635 10.3 3.33 ; 
            RECT 10.13 4.83 10.3 5.355 ; 
            RECT 10.54 3.61 12.325 3.78 ; 
            RECT 10.785 2.635 10.955 3.33 ; 
            RECT 10.785 4.83 10.955 5.355 ; 
            RECT 11.005 0.085 11.175 0.65 ; 
            RECT 11.005 2.07 11.175 2.23 ; 
            RECT 11.005 2.23 11.305 2.4 ; 
            RECT 11.135 2.4 11.305 3.33 ; 
            RECT 11.135 4.83 12.265 5 ; 
            RECT 11.39 0.45 12.325 0.62 ; 
            RECT 11.42 4.165 11.59 4.425 ; 
            RECT 11.42 4.425 12.18 4.595 ; 
            RECT 11.715 3 11.885 3.16 ; 
            RECT 11.715 3.16 12.45 3.33 ; 
            RECT 11.715 5 11.885 5.16 ; 
            RECT 11.86 0.62 12.235 0.65 ; 
            RECT 11.86 0.65 12.03 2.07 ; 
            RECT 11.86 2.07 12.235 2.24 ; 
            RECT 12.065 0.32 12.235 0.45 ; 
            RECT 12.065 2.24 12.235 2.4 ; 
            RECT 12.155 3.78 12.325 3.995 ; 
            RECT 12.155 3.995 18.275 4.165 ; 
            RECT 12.2 0.925 14.68 1.095 ; 
            RECT 12.2 1.095 12.37 1.87 ; 
            RECT 12.495 0.085 12.665 0.65 ; 
            RECT 12.495 2.07 12.665 2.635 ; 
            RECT 12.495 2.635 12.815 2.805 ; 
            RECT 12.495 3.61 13.6 3.78 ; 
            RECT 12.63 1.58 18.275 1.615 ; 
            RECT 12.63 1.615 14.25 1.75 ; 
            RECT 12.645 2.805 12.815 3.33 ; 
            RECT 12.645 4.83 12.815 5.355 ; 
            RECT 12.835 0.45 13.095 0.62 ; 
            RECT 12.835 1.955 13.095 2.125 ; 
            RECT 12.925 0.32 13.095 0.45 ; 
            RECT 12.925 0.62 13.095 0.65 ; 
            RECT 12.925 2.125 13.095 2.4 ; 
            RECT 13.355 0.085 13.525 0.65 ; 
            RECT 13.355 2.07 13.525 2.805 ; 
            RECT 13.755 0.45 13.955 0.62 ; 
            RECT 13.755 1.955 13.955 2.125 ; 
            RECT 13.785 0.32 13.955 0.45 ; 
            RECT 13.785 0.62 13.955 0.65 ; 
            RECT 13.785 2.125 13.955 2.975 ; 
            RECT 13.785 2.975 17.315 3.145 ; 
            RECT 14.08 1.445 16.01 1.58 ; 
            RECT 14.215 0.085 14.385 0.65 ; 
            RECT 14.215 2.07 14.385 2.805 ; 
            RECT 14.615 0.45 14.815 0.48 ; 
            RECT 14.615 0.48 15.385 0.62 ; 
            RECT 14.645 0.32 14.815 0.45 ; 
            RECT 14.645 0.62 15.385 0.65 ; 
            RECT 14.645 1.915 15.385 2.085 ; 
            RECT 14.645 2.085 14.815 2.4 ; 
            RECT 15.215 1.785 15.385 1.915 ; 
            RECT 15.705 0.085 15.875 0.65 ; 
            RECT 15.705 2.07 15.875 2.805 ; 
            RECT 15.84 1.615 18.275 1.75 ; 
            RECT 16.135 2.07 16.305 2.975 ; 
            RECT 16.565 0.085 16.735 0.65 ; 
            RECT 16.565 2.07 16.735 2.805 ; 
            RECT 17.145 0.32 17.315 0.715 ; 
            RECT 17.145 1.955 17.315 2.975 ; 
            RECT 17.725 0.085 17.895 0.65 ; 
            RECT 17.725 2.07 17.895 2.805 ; 
            RECT 18.105 1.75 18.275 3.995 ; 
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
            RECT 0.85 3.64 1.02 3.81 ; 
            RECT 1.055 2.635 1.225 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.385 4.08 1.555 4.25 ; 
            RECT 1.445 4.815 1.615 4.985 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
            RECT 1.605 3.16 1.775 3.33 ; 
            RECT 1.715 0.545 1.885 0.715 ; 
            RECT 1.75 2.07 1.92 2.24 ; 
            RECT 1.95 2.635 2.12 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 5.355 2.155 5.525 ; 
            RECT 2.115 0.455 2.285 0.625 ; 
            RECT 2.12 4.425 2.29 4.595 ; 
            RECT 2.295 3.16 2.465 3.33 ; 
            RECT 2.33 3.995 2.5 4.165 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 5.355 2.615 5.525 ; 
            RECT 2.465 4.815 2.635 4.985 ; 
            RECT 2.515 0.545 2.685 0.715 ; 
            RECT 2.805 1.275 2.975 1.445 ; 
            RECT 2.845 2.635 3.015 2.805 ; 
            RECT 2.89 1.7 3.06 1.87 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 5.355 3.075 5.525 ; 
            RECT 3.06 3.995 3.23 4.165 ; 
            RECT 3.23 1.275 3.4 1.445 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 5.355 3.535 5.525 ; 
            RECT 3.575 0.895 3.745 1.065 ; 
            RECT 3.575 1.7 3.745 1.87 ; 
            RECT 3.605 3.23 3.775 3.4 ; 
            RECT 3.605 4.08 3.775 4.25 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 5.355 3.995 5.525 ; 
            RECT 3.945 2.07 4.115 2.24 ; 
            RECT 4.045 0.545 4.215 0.715 ; 
            RECT 4.155 2.635 4.325 2.805 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 5.355 4.455 5.525 ; 
            RECT 4.415 2.07 4.585 2.24 ; 
            RECT 4.505 3.23 4.675 3.4 ; 
            RECT 4.705 4.83 4.875 5 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 5.355 4.915 5.525 ; 
            RECT 4.755 0.545 4.925 0.715 ; 
            RECT 4.76 1.7 4.93 1.87 ; 
            RECT 4.915 4.08 5.085 4.25 ; 
            RECT 5.05 2.635 5.22 2.805 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 5.355 5.375 5.525 ; 
            RECT 5.255 1.7 5.425 1.87 ; 
            RECT 5.3 4.08 5.47 4.25 ; 
            RECT 5.395 4.83 5.565 5 ; 
            RECT 5.53 3.23 5.7 3.4 ; 
            RECT 5.545 0.91 5.715 1.08 ; 
            RECT 5.61 0.48 5.78 0.65 ; 
            RECT 5.61 2.07 5.78 2.24 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 5.355 5.835 5.525 ; 
            RECT 5.945 2.635 6.115 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 5.355 6.295 5.525 ; 
            RECT 6.285 4.08 6.455 4.25 ; 
            RECT 6.285 4.83 6.455 5 ; 
            RECT 6.375 2.07 6.545 2.24 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 5.355 6.755 5.525 ; 
            RECT 6.63 3.64 6.8 3.81 ; 
            RECT 6.715 2.635 6.885 2.805 ; 
            RECT 7 3.995 7.17 4.165 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 5.355 7.215 5.525 ; 
            RECT 7.055 2.07 7.225 2.24 ; 
            RECT 7.115 0.545 7.285 0.715 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
            RECT 7.565 3.995 7.735 4.165 ; 
            RECT 7.575 2.635 7.745 2.805 ; 
            RECT 7.965 -0.085 8.135 0.085 ; 
            RECT 7.965 5.355 8.135 5.525 ; 
            RECT 7.975 0.545 8.145 0.715 ; 
            RECT 7.975 2.07 8.145 2.24 ; 
            RECT 8.245 3.995 8.415 4.165 ; 
            RECT 8.425 -0.085 8.595 0.085 ; 
            RECT 8.425 0.45 8.595 0.62 ; 
            RECT 8.425 5.355 8.595 5.525 ; 
            RECT 8.545 2.635 8.715 2.805 ; 
            RECT 8.84 3.61 9.01 3.78 ; 
            RECT 8.885 -0.085 9.055 0.085 ; 
            RECT 8.885 5.355 9.055 5.525 ; 
            RECT 9.095 3.16 9.265 3.33 ; 
            RECT 9.18 4.395 9.35 4.565 ; 
            RECT 9.21 1.955 9.38 2.125 ; 
            RECT 9.345 -0.085 9.515 0.085 ; 
            RECT 9.345 5.355 9.515 5.525 ; 
            RECT 9.555 4.76 9.725 4.93 ; 
            RECT 9.69 3.61 9.86 3.78 ; 
            RECT 9.805 -0.085 9.975 0.085 ; 
            RECT 9.805 5.355 9.975 5.525 ; 
            RECT 9.955 0.925 10.125 1.095 ; 
            RECT 10.13 2.635 10.3 2.805 ; 
            RECT 10.265 -0.085 10.435 0.085 ; 
            RECT 10.265 5.355 10.435 5.525 ; 
            RECT 10.54 3.61 10.71 3.78 ; 
            RECT 10.54 4.335 10.71 4.505 ; 
            RECT 10.725 -0.085 10.895 0.085 ; 
            RECT 10.725 5.355 10.895 5.525 ; 
            RECT 10.785 2.635 10.955 2.805 ; 
            RECT 11.08 4.395 11.25 4.565 ; 
            RECT 11.135 3.16 11.305 3.33 ; 
            RECT 11.135 4.83 11.305 5 ; 
            RECT 11.185 -0.085 11.355 0.085 ; 
            RECT 11.185 5.355 11.355 5.525 ; 
            RECT 11.39 0.45 11.56 0.62 ; 
            RECT 11.5 1.445 11.67 1.615 ; 
            RECT 11.645 -0.085 11.815 0.085 ; 
            RECT 11.645 5.355 11.815 5.525 ; 
            RECT 12.095 4.83 12.265 5 ; 
            RECT 12.105 -0.085 12.275 0.085 ; 
            RECT 12.105 5.355 12.275 5.525 ; 
            RECT 12.155 0.45 12.325 0.62 ; 
            RECT 12.2 1.7 12.37 1.87 ; 
            RECT 12.28 3.16 12.45 3.33 ; 
            RECT 12.35 4.395 12.52 4.565 ; 
            RECT 12.495 2.635 12.665 2.805 ; 
            RECT 12.495 3.61 12.665 3.78 ; 
            RECT 12.565 -0.085 12.735 0.085 ; 
            RECT 12.565 5.355 12.735 5.525 ; 
            RECT 12.835 0.45 13.005 0.62 ; 
            RECT 12.835 1.955 13.005 2.125 ; 
            RECT 13.025 -0.085 13.195 0.085 ; 
            RECT 13.025 5.355 13.195 5.525 ; 
            RECT 13.075 3.23 13.245 3.4 ; 
            RECT 13.075 4.335 13.245 4.505 ; 
            RECT 13.355 2.635 13.525 2.805 ; 
            RECT 13.43 3.61 13.6 3.78 ; 
            RECT 13.485 -0.085 13.655 0.085 ; 
            RECT 13.485 5.355 13.655 5.525 ; 
            RECT 13.755 0.45 13.925 0.62 ; 
            RECT 13.755 1.955 13.925 2.125 ; 
            RECT 13.945 -0.085 14.115 0.085 ; 
            RECT 13.945 5.355 14.115 5.525 ; 
            RECT 14.215 2.635 14.385 2.805 ; 
            RECT 14.405 -0.085 14.575 0.085 ; 
            RECT 14.405 5.355 14.575 5.525 ; 
            RECT 14.615 0.45 14.785 0.62 ; 
            RECT 14.865 -0.085 15.035 0.085 ; 
            RECT 14.865 5.355 15.035 5.525 ; 
            RECT 14.875 0.925 15.045 1.095 ; 
            RECT 15.215 0.48 15.385 0.65 ; 
            RECT 15.215 1.785 15.385 1.955 ; 
            RECT 15.325 -0.085 15.495 0.085 ; 
            RECT 15.325 5.355 15.495 5.525 ; 
            RECT 15.705 2.635 15.875 2.805 ; 
            RECT 15.785 -0.085 15.955 0.085 ; 
            RECT 15.785 5.355 15.955 5.525 ; 
            RECT 16.165 0.51 16.335 0.68 ; 
            RECT 16.245 -0.085 16.415 0.085 ; 
            RECT 16.245 5.355 16.415 5.525 ; 
            RECT 16.565 2.635 16.735 2.805 ; 
            RECT 16.705 -0.085 16.875 0.085 ; 
            RECT 16.705 5.355 16.875 5.525 ; 
            RECT 16.775 1.19 16.945 1.36 ; 
            RECT 17.145 0.545 17.315 0.715 ; 
            RECT 17.145 1.955 17.315 2.125 ; 
            RECT 17.165 -0.085 17.335 0.085 ; 
            RECT 17.165 5.355 17.335 5.525 ; 
            RECT 17.625 -0.085 17.795 0.085 ; 
            RECT 17.625 5.355 17.795 5.525 ; 
            RECT 17.725 2.635 17.895 2.805 ; 
            RECT 18.085 -0.085 18.255 0.085 ; 
            RECT 18.085 5.355 18.255 5.525 ; 
            RECT 18.545 -0.085 18.715 0.085 ; 
            RECT 18.545 5.355 18.715 5.525 ; 
        LAYER met1 ;
            RECT 0.165 0.485 0.395 0.775 ; 
            RECT 0.165 1.215 0.395 1.505 ; 
            RECT 0.21 0.775 0.35 1.215 ; 
            RECT 0.595 4.02 0.825 4.31 ; 
            RECT 0.595 4.755 0.825 4.83 ; 
            RECT 0.595 4.83 1.645 4.97 ; 
            RECT 0.595 4.97 0.825 5.045 ; 
            RECT 0.64 4.31 0.78 4.755 ; 
            RECT 0.82 3.58 1.05 3.655 ; 
            RECT 0.82 3.655 3.215 3.795 ; 
            RECT 0.82 3.795 1.05 3.87 ; 
            RECT 1.355 4.02 1.585 4.31 ; 
            RECT 1.4 4.31 1.585 4.44 ; 
            RECT 1.4 4.44 2.32 4.58 ; 
            RECT 1.415 4.755 1.645 4.83 ; 
            RECT 1.415 4.97 1.645 5.045 ; 
            RECT 1.575 3.1 1.805 3.175 ; 
            RECT 1.575 3.175 2.495 3.315 ; 
            RECT 1.575 3.315 1.805 3.39 ; 
            RECT 1.685 0.485 1.915 0.775 ; 
            RECT 1.72 2.01 1.95 2.085 ; 
            RECT 1.72 2.085 4.145 2.225 ; 
            RECT 1.72 2.225 1.95 2.3 ; 
            RECT 1.73 0.775 1.915 0.865 ; 
            RECT 1.73 0.865 2.96 1.005 ; 
            RECT 2.07 0.38 2.33 0.7 ; 
            RECT 2.09 4.365 2.32 4.44 ; 
            RECT 2.09 4.58 2.32 4.655 ; 
            RECT 2.265 3.1 2.495 3.175 ; 
            RECT 2.265 3.315 2.495 3.39 ; 
            RECT 2.3 3.935 2.53 4.01 ; 
            RECT 2.3 4.01 2.62 4.225 ; 
            RECT 2.435 4.755 2.665 5.045 ; 
            RECT 2.48 4.225 2.62 4.455 ; 
            RECT 2.48 4.455 5.455 4.595 ; 
            RECT 2.48 4.595 2.62 4.755 ; 
            RECT 2.485 0.485 2.715 0.865 ; 
            RECT 2.775 1.215 3.005 1.505 ; 
            RECT 2.82 1.005 2.96 1.215 ; 
            RECT 2.86 1.505 3.005 1.64 ; 
            RECT 2.86 1.64 3.09 1.715 ; 
            RECT 2.86 1.715 4.96 1.855 ; 
            RECT 2.86 1.855 3.09 1.93 ; 
            RECT 3.03 3.795 3.215 3.935 ; 
            RECT 3.03 3.935 3.26 4.225 ; 
            RECT 3.2 1.215 3.43 1.29 ; 
            RECT 3.2 1.29 7.27 1.43 ; 
            RECT 3.2 1.43 3.43 1.505 ; 
            RECT 3.545 1.64 3.775 1.715 ; 
            RECT 3.545 1.855 3.775 1.93 ; 
            RECT 3.575 3.17 3.805 3.46 ; 
            RECT 3.575 4.02 3.805 4.31 ; 
            RECT 3.62 3.46 3.76 4.02 ; 
            RECT 3.915 2.01 4.145 2.085 ; 
            RECT 3.915 2.225 4.145 2.3 ; 
            RECT 4.385 2.01 4.615 2.085 ; 
            RECT 4.385 2.085 5.81 2.225 ; 
            RECT 4.385 2.225 4.615 2.3 ; 
            RECT 4.475 3.17 4.705 3.46 ; 
            RECT 4.52 3.46 4.66 4.455 ; 
            RECT 4.675 4.77 4.905 4.845 ; 
            RECT 4.675 4.845 6.485 4.985 ; 
            RECT 4.675 4.985 4.905 5.06 ; 
            RECT 4.73 1.64 4.96 1.715 ; 
            RECT 4.73 1.855 4.96 1.93 ; 
            RECT 4.885 4.02 5.115 4.31 ; 
            RECT 4.93 3.655 6.83 3.795 ; 
            RECT 4.93 3.795 5.07 4.02 ; 
            RECT 5.225 1.64 5.455 1.715 ; 
            RECT 5.225 1.715 6.53 1.855 ; 
            RECT 5.225 1.855 5.455 1.93 ; 
            RECT 5.27 4.02 5.5 4.31 ; 
            RECT 5.315 4.31 5.455 4.455 ; 
            RECT 5.365 4.77 5.595 4.845 ; 
            RECT 5.365 4.985 5.595 5.06 ; 
            RECT 5.5 3.17 5.73 3.245 ; 
            RECT 5.5 3.245 7.155 3.385 ; 
            RECT 5.5 3.385 5.73 3.46 ; 
            RECT 5.58 2.01 5.81 2.085 ; 
            RECT 5.58 2.225 5.81 2.3 ; 
            RECT 6.255 4.02 6.485 4.31 ; 
            RECT 6.255 4.77 6.485 4.845 ; 
            RECT 6.255 4.985 6.485 5.06 ; 
            RECT 6.3 4.31 6.485 4.41 ; 
            RECT 6.3 4.41 9.38 4.55 ; 
            RECT 6.3 4.55 6.44 4.77 ; 
            RECT 6.345 2.01 6.575 2.085 ; 
            RECT 6.345 2.085 8.175 2.225 ; 
            RECT 6.345 2.225 6.575 2.3 ; 
            RECT 6.39 1.855 6.53 2.01 ; 
            RECT 6.6 3.58 6.83 3.655 ; 
            RECT 6.6 3.795 6.83 3.87 ; 
            RECT 6.97 3.935 7.2 4.225 ; 
            RECT 7.015 3.385 7.155 3.935 ; 
            RECT 7.025 2.01 7.255 2.085 ; 
            RECT 7.025 2.225 7.255 2.3 ; 
            RECT 7.085 0.485 7.315 0.56 ; 
            RECT 7.085 0.56 8.175 0.7 ; 
            RECT 7.085 0.7 7.315 0.775 ; 
            RECT 7.13 0.775 7.27 1.29 ; 
            RECT 7.535 3.935 7.765 4.01 ; 
            RECT 7.535 4.01 8.445 4.15 ; 
            RECT 7.535 4.15 7.765 4.225 ; 
            RECT 7.945 0.485 8.175 0.56 ; 
            RECT 7.945 0.7 8.175 0.775 ; 
            RECT 7.945 2.01 8.175 2.085 ; 
            RECT 7.945 2.225 8.175 2.3 ; 
            RECT 8.215 3.935 8.445 4.01 ; 
            RECT 8.215 4.15 8.445 4.225 ; 
            RECT 8.395 0.39 8.625 0.465 ; 
            RECT 8.395 0.465 11.59 0.605 ; 
            RECT 8.395 0.605 8.625 0.68 ; 
            RECT 8.81 3.55 9.04 3.625 ; 
            RECT 8.81 3.625 9.89 3.765 ; 
            RECT 8.81 3.765 9.04 3.84 ; 
            RECT 9.065 3.1 9.295 3.175 ; 
            RECT 9.065 3.175 11.335 3.315 ; 
            RECT 9.065 3.315 9.295 3.39 ; 
            RECT 9.15 4.335 9.38 4.41 ; 
            RECT 9.15 4.55 9.38 4.625 ; 
            RECT 9.18 1.895 9.41 1.97 ; 
            RECT 9.18 1.97 13.955 2.11 ; 
            RECT 9.18 2.11 9.41 2.185 ; 
            RECT 9.525 4.7 9.755 4.845 ; 
            RECT 9.525 4.845 11.335 4.985 ; 
            RECT 9.525 4.985 9.755 4.99 ; 
            RECT 9.57 3.765 9.89 3.84 ; 
            RECT 9.57 3.84 9.71 4.7 ; 
            RECT 9.66 3.55 9.89 3.625 ; 
            RECT 10.51 3.55 10.74 3.84 ; 
            RECT 10.51 4.275 10.74 4.565 ; 
            RECT 10.555 3.84 10.695 4.275 ; 
            RECT 11.105 3.1 11.335 3.175 ; 
            RECT 11.105 3.315 11.335 3.39 ; 
            RECT 11.105 4.77 11.335 4.845 ; 
            RECT 11.105 4.985 11.335 5.06 ; 
            RECT 11.36 0.39 11.59 0.465 ; 
            RECT 11.36 0.605 11.59 0.68 ; 
            RECT 12.065 4.77 12.295 4.845 ; 
            RECT 12.065 4.845 13.585 4.985 ; 
            RECT 12.065 4.985 12.295 5.06 ; 
            RECT 12.125 0.39 12.355 0.465 ; 
            RECT 12.125 0.465 14.815 0.605 ; 
            RECT 12.125 0.605 12.355 0.68 ; 
            RECT 12.17 1.64 12.4 1.97 ; 
            RECT 12.25 3.1 12.48 3.175 ; 
            RECT 12.25 3.175 12.65 3.39 ; 
            RECT 12.465 3.55 12.695 3.84 ; 
            RECT 12.51 3.39 12.65 3.55 ; 
            RECT 12.805 0.39 13.035 0.465 ; 
            RECT 12.805 0.605 13.035 0.68 ; 
            RECT 12.805 1.895 13.035 1.97 ; 
            RECT 12.805 2.11 13.035 2.185 ; 
            RECT 13.4 3.55 13.63 3.84 ; 
            RECT 13.445 3.84 13.585 4.845 ; 
            RECT 13.725 0.39 13.955 0.465 ; 
            RECT 13.725 0.605 13.955 0.68 ; 
            RECT 13.725 1.895 13.955 1.97 ; 
            RECT 13.725 2.11 13.955 2.185 ; 
            RECT 14.585 0.39 14.815 0.465 ; 
            RECT 14.585 0.605 14.815 0.68 ; 
            RECT 15.185 0.42 15.415 0.71 ; 
            RECT 15.185 1.725 15.415 2.015 ; 
            RECT 15.23 0.71 15.37 1.725 ; 
            RECT 17.115 0.485 17.345 0.775 ; 
            RECT 17.115 1.895 17.345 2.185 ; 
            RECT 17.16 0.775 17.3 1.895 ; 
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
            RECT 0.195 0.32 0.365 0.48 ; 
            RECT 0.195 0.48 5.145 0.65 ; 
            RECT 0.195 2.07 0.365 2.975 ; 
            RECT 0.195 2.975 4.685 3.145 ; 
            RECT 0.655 0.925 6.385 1.095 ; 
            RECT 0.655 1.275 0.825 1.58 ; 
            RECT 0.655 1.58 4.225 1.75 ; 
            RECT 1.275 2.07 1.445 2.805 ; 
            RECT 2.355 2.07 2.525 2.975 ; 
            RECT 3.435 2.07 3.605 2.805 ; 
            RECT 4.42 1.095 4.59 1.87 ; 
            RECT 4.515 2.07 4.685 2.605 ; 
            RECT 4.515 2.605 6.845 2.775 ; 
            RECT 4.515 2.775 4.685 2.975 ; 
            RECT 4.975 1.275 5.145 1.58 ; 
            RECT 4.975 1.58 6.385 1.75 ; 
            RECT 5.595 1.75 5.765 2.4 ; 
            RECT 6.675 0.085 6.845 0.65 ; 
            RECT 6.675 2.07 6.845 2.605 ; 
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
            RECT 4.42 1.7 4.59 1.87 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 5.355 4.915 5.525 ; 
            RECT 4.975 0.48 5.145 0.65 ; 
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
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
        LAYER met1 ;
            RECT 0.15 0.38 0.41 0.7 ; 
            RECT 0.625 1.215 0.855 1.505 ; 
            RECT 0.67 0.24 0.81 1.215 ; 
            RECT 4.39 1.64 4.62 1.93 ; 
            RECT 4.435 1.93 4.575 2.48 ; 
            RECT 4.945 0.42 5.175 0.71 ; 
            RECT 4.945 1.215 5.175 1.505 ; 
            RECT 4.99 0.71 5.13 1.215 ; 
    END 
END cf__cmbias_1 
END LIBRARY 

