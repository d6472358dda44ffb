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
    SIZE 17.02 BY 5.44 ;
    SYMMETRY X Y ;
    SITE cf_dbl ;
    PIN I_IN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.915 0.925 4.245 1.095 ; 
                RECT 4.075 0.545 4.245 0.925 ; 
                RECT 4.755 0.545 4.925 0.925 ; 
                RECT 4.755 0.925 5.085 1.095 ; 
                RECT 5.61 0.545 6.545 0.715 ; 
                RECT 6.285 0.32 6.455 0.48 ; 
                RECT 6.285 0.48 6.545 0.545 ; 
                RECT 6.375 1.275 10.465 1.445 ; 
                RECT 9.795 1.445 10.465 1.58 ; 
                RECT 9.795 1.58 10.965 1.615 ; 
                RECT 9.795 1.615 13.09 1.75 ; 
                RECT 10.295 0.32 10.465 1.275 ; 
                RECT 10.295 1.75 10.465 2.4 ; 
                RECT 10.795 1.75 13.09 1.785 ; 
                RECT 12.92 1.785 13.09 1.955 ; 
                RECT 13.555 0.32 13.725 0.545 ; 
                RECT 13.555 0.545 13.77 0.715 ; 
                RECT 15.385 0.48 15.645 0.65 ; 
                RECT 15.385 0.65 15.555 0.715 ; 
                RECT 15.475 0.32 15.645 0.48 ; 
            LAYER met1 ;
                RECT 4.045 0.485 4.275 0.56 ; 
                RECT 4.045 0.56 5.81 0.7 ; 
                RECT 4.045 0.7 4.275 0.775 ; 
                RECT 4.725 0.485 4.955 0.56 ; 
                RECT 4.725 0.7 4.955 0.775 ; 
                RECT 5.58 0.485 5.81 0.56 ; 
                RECT 5.58 0.7 5.81 0.775 ; 
                RECT 6.345 0.485 6.575 0.775 ; 
                RECT 6.345 1.215 6.575 1.505 ; 
                RECT 6.39 0.775 6.53 1.215 ; 
                RECT 12.89 1.725 13.12 1.8 ; 
                RECT 12.89 1.8 14.095 1.94 ; 
                RECT 12.89 1.94 13.12 2.015 ; 
                RECT 13.57 0.485 13.8 0.56 ; 
                RECT 13.57 0.56 15.585 0.7 ; 
                RECT 13.57 0.7 13.8 0.775 ; 
                RECT 13.955 0.7 14.095 1.8 ; 
                RECT 15.355 0.485 15.585 0.56 ; 
                RECT 15.355 0.7 15.585 0.775 ; 
        END 
    END I_IN 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 6.89 4.425 7.22 4.595 ; 
                RECT 7.05 4.395 7.22 4.425 ; 
                RECT 8.32 4.395 8.49 4.425 ; 
                RECT 8.32 4.425 8.65 4.595 ; 
            LAYER met1 ;
                RECT 7.02 4.335 7.25 4.41 ; 
                RECT 7.02 4.41 8.52 4.55 ; 
                RECT 7.02 4.55 7.25 4.625 ; 
                RECT 8.29 4.335 8.52 4.41 ; 
                RECT 8.29 4.55 8.52 4.625 ; 
        END 
    END D 
    PIN EN_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.925 3.745 1.095 ; 
                RECT 5.255 0.925 10.125 1.095 ; 
                RECT 10.635 0.925 11.985 1.095 ; 
                RECT 11.815 1.095 11.985 1.275 ; 
                RECT 11.815 1.275 13.09 1.445 ; 
                RECT 13.6 0.925 15.94 1.095 ; 
                RECT 13.6 1.095 13.77 1.36 ; 
            LAYER met1 ;
                RECT 3.545 0.865 3.775 0.94 ; 
                RECT 3.545 0.94 5.455 1.08 ; 
                RECT 3.545 1.08 3.775 1.155 ; 
                RECT 5.225 0.865 5.455 0.94 ; 
                RECT 5.225 1.08 5.455 1.155 ; 
                RECT 9.925 0.865 10.155 0.94 ; 
                RECT 9.925 0.94 10.835 1.08 ; 
                RECT 9.925 1.08 10.155 1.155 ; 
                RECT 10.605 0.865 10.835 0.94 ; 
                RECT 10.605 1.08 10.835 1.155 ; 
                RECT 12.89 1.215 13.8 1.345 ; 
                RECT 12.89 1.345 13.12 1.505 ; 
                RECT 12.935 1.205 13.8 1.215 ; 
                RECT 13.57 1.13 13.8 1.205 ; 
                RECT 13.57 1.345 13.8 1.42 ; 
        END 
    END EN_B 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 9.045 3 9.215 3.16 ; 
                RECT 9.045 3.16 9.435 3.33 ; 
                RECT 9.045 4.675 9.435 4.845 ; 
                RECT 9.045 4.845 9.215 5.16 ; 
                RECT 9.265 3.33 9.435 3.825 ; 
            LAYER met1 ;
                RECT 9.235 3.595 9.465 3.885 ; 
                RECT 9.235 4.615 9.465 4.905 ; 
                RECT 9.28 3.885 9.42 4.615 ; 
        END 
    END Q 
    PIN VBIAS 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0 0.41 17.02 0.67 ; 
        END 
    END VBIAS 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 17.02 0.24 ; 
                RECT 0 5.2 17.02 5.68 ; 
        END 
    END VGND 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 17.02 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 17.02 0.085 ; 
            RECT 0 5.355 17.02 5.525 ; 
            RECT 0.195 0.32 0.365 0.715 ; 
            RECT 0.195 1.275 0.365 1.58 ; 
            RECT 0.195 1.58 2.58 1.75 ; 
            RECT 0.195 1.75 0.365 2.4 ; 
            RECT 0.195 2.635 0.365 3.33 ; 
            RECT 0.195 4.83 0.365 5.355 ; 
            RECT 0.33 4.425 1.255 4.595 ; 
            RECT 0.625 0.085 0.795 0.65 ; 
            RECT 0.625 2.07 0.795 2.805 ; 
            RECT 0.625 3 0.795 3.61 ; 
            RECT 0.625 3.61 1.95 3.78 ; 
            RECT 0.625 3.78 0.795 4.25 ; 
            RECT 0.625 4.815 0.795 5.16 ; 
            RECT 1.055 2.635 1.225 3.33 ; 
            RECT 1.055 4.83 1.225 5.355 ; 
            RECT 1.085 3.995 6.87 4.165 ; 
            RECT 1.085 4.165 1.255 4.425 ; 
            RECT 1.485 3 1.655 3.4 ; 
            RECT 1.485 4.335 1.655 4.425 ; 
            RECT 1.485 4.425 2.81 4.595 ; 
            RECT 1.485 4.595 1.655 5.16 ; 
            RECT 1.685 0.32 1.855 0.545 ; 
            RECT 1.685 0.545 1.885 0.715 ; 
            RECT 1.685 2.07 1.855 2.1 ; 
            RECT 1.685 2.1 1.92 2.27 ; 
            RECT 1.685 2.27 1.855 2.4 ; 
            RECT 1.915 2.635 2.285 2.805 ; 
            RECT 1.915 2.805 2.085 3.33 ; 
            RECT 1.915 4.83 2.085 5.355 ; 
            RECT 2.115 0.32 2.285 0.65 ; 
            RECT 2.115 2.07 2.285 2.635 ; 
            RECT 2.345 3 2.515 3.825 ; 
            RECT 2.345 4.815 2.515 5.16 ; 
            RECT 2.51 0.545 2.715 0.715 ; 
            RECT 2.545 0.32 2.715 0.545 ; 
            RECT 2.545 1.955 2.93 2.125 ; 
            RECT 2.545 2.125 2.715 2.4 ; 
            RECT 2.76 1.275 2.93 1.58 ; 
            RECT 2.76 1.58 4.245 1.75 ; 
            RECT 2.76 1.75 2.93 1.955 ; 
            RECT 2.775 2.635 2.945 3.33 ; 
            RECT 2.775 4.83 2.945 5.355 ; 
            RECT 3.145 2.1 3.315 2.605 ; 
            RECT 3.145 2.605 4.335 2.775 ; 
            RECT 3.605 0.085 3.775 0.65 ; 
            RECT 3.605 2.07 3.775 2.1 ; 
            RECT 3.605 2.1 3.995 2.27 ; 
            RECT 3.605 2.27 3.775 2.4 ; 
            RECT 3.74 3.16 4.255 3.33 ; 
            RECT 3.74 3.33 3.91 3.825 ; 
            RECT 3.74 4.395 4.82 4.425 ; 
            RECT 3.74 4.425 4.98 4.565 ; 
            RECT 3.74 4.565 4.255 4.845 ; 
            RECT 4.075 1.445 4.245 1.58 ; 
            RECT 4.085 3 4.255 3.16 ; 
            RECT 4.085 4.845 4.255 5.16 ; 
            RECT 4.165 2.23 5.055 2.4 ; 
            RECT 4.165 2.4 4.335 2.605 ; 
            RECT 4.22 3.61 4.57 3.74 ; 
            RECT 4.22 3.74 4.55 3.78 ; 
            RECT 4.38 3.57 4.57 3.61 ; 
            RECT 4.415 0.32 4.585 2.23 ; 
            RECT 4.515 2.635 4.685 3.33 ; 
            RECT 4.515 4.83 4.685 5.355 ; 
            RECT 4.65 4.565 4.98 4.595 ; 
            RECT 4.755 1.445 4.925 1.58 ; 
            RECT 4.755 1.58 5.085 1.75 ; 
            RECT 4.78 3.655 7.215 3.78 ; 
            RECT 4.78 3.78 5.32 3.825 ; 
            RECT 4.885 2.4 5.055 2.605 ; 
            RECT 4.885 2.605 5.865 2.775 ; 
            RECT 4.885 3.16 5.695 3.33 ; 
            RECT 5.15 3.61 7.215 3.655 ; 
            RECT 5.15 4.425 6.485 4.505 ; 
            RECT 5.15 4.505 5.48 4.595 ; 
            RECT 5.15 4.595 5.32 4.675 ; 
            RECT 5.225 0.085 5.395 0.65 ; 
            RECT 5.225 2.07 5.395 2.4 ; 
            RECT 5.31 4.335 6.485 4.425 ; 
            RECT 5.445 3 5.615 3.16 ; 
            RECT 5.445 4.83 5.695 5 ; 
            RECT 5.445 5 5.615 5.16 ; 
            RECT 5.525 3.33 5.695 3.4 ; 
            RECT 5.525 4.76 5.695 4.83 ; 
            RECT 5.695 1.7 9.245 1.87 ; 
            RECT 5.695 1.87 5.865 2.605 ; 
            RECT 6.035 2.1 6.455 2.27 ; 
            RECT 6.1 2.635 6.27 3.33 ; 
            RECT 6.1 4.83 6.27 5.355 ; 
            RECT 6.285 2.07 6.455 2.1 ; 
            RECT 6.285 2.27 6.455 2.4 ; 
            RECT 6.715 0.085 6.885 0.65 ; 
            RECT 6.715 2.07 6.885 2.635 ; 
            RECT 6.715 2.635 6.925 2.805 ; 
            RECT 6.755 2.805 6.925 3.33 ; 
            RECT 6.755 4.83 6.925 5.355 ; 
            RECT 7.045 3.78 7.215 3.995 ; 
            RECT 7.045 3.995 7.565 4.165 ; 
            RECT 7.055 2.1 7.315 2.27 ; 
            RECT 7.115 4.83 7.855 5 ; 
            RECT 7.13 3.16 8.415 3.33 ; 
            RECT 7.145 0.32 7.315 0.45 ; 
            RECT 7.145 0.45 7.395 0.62 ; 
            RECT 7.145 0.62 7.315 0.65 ; 
            RECT 7.145 2.07 7.315 2.1 ; 
            RECT 7.145 2.27 7.315 2.4 ; 
            RECT 7.39 3.61 8.415 3.78 ; 
            RECT 7.39 3.78 7.56 3.795 ; 
            RECT 7.39 4.425 8.15 4.595 ; 
            RECT 7.395 4.165 7.565 4.425 ; 
            RECT 7.575 0.085 7.745 0.65 ; 
            RECT 7.575 2.07 7.745 2.805 ; 
            RECT 7.685 3 7.855 3.16 ; 
            RECT 7.685 5 7.855 5.16 ; 
            RECT 7.735 3.995 12.665 4.165 ; 
            RECT 7.95 0.45 8.175 0.545 ; 
            RECT 7.95 0.545 8.62 0.62 ; 
            RECT 7.95 2.1 8.84 2.24 ; 
            RECT 7.95 2.24 8.175 2.27 ; 
            RECT 8.005 0.32 8.175 0.45 ; 
            RECT 8.005 0.62 8.62 0.715 ; 
            RECT 8.005 2.07 8.84 2.1 ; 
            RECT 8.005 2.27 8.175 2.4 ; 
            RECT 8.615 2.635 8.785 3.33 ; 
            RECT 8.615 3.57 8.785 3.61 ; 
            RECT 8.615 3.61 9.08 3.78 ; 
            RECT 8.615 4.83 8.785 5.355 ; 
            RECT 8.795 0.085 8.965 0.65 ; 
            RECT 8.84 4.335 16.49 4.505 ; 
            RECT 9.075 1.87 9.245 2.225 ; 
            RECT 9.435 1.7 9.605 2.07 ; 
            RECT 9.435 2.07 9.755 2.24 ; 
            RECT 9.585 0.085 9.755 0.65 ; 
            RECT 9.585 2.24 9.755 2.605 ; 
            RECT 9.585 2.605 11.175 2.775 ; 
            RECT 11.005 0.085 11.175 0.65 ; 
            RECT 11.005 2.07 12.235 2.23 ; 
            RECT 11.005 2.23 12.325 2.24 ; 
            RECT 11.005 2.24 11.175 2.605 ; 
            RECT 12.065 0.085 12.235 0.65 ; 
            RECT 12.065 2.24 12.325 2.4 ; 
            RECT 12.155 0.925 13.43 1.095 ; 
            RECT 12.155 1.095 12.325 1.105 ; 
            RECT 12.155 2.4 12.325 3.33 ; 
            RECT 12.495 0.32 12.665 0.715 ; 
            RECT 12.495 1.955 12.665 3.995 ; 
            RECT 12.835 3.16 16.075 3.33 ; 
            RECT 13.26 1.095 13.43 2.07 ; 
            RECT 13.26 2.07 13.725 2.24 ; 
            RECT 13.555 2.24 13.725 2.605 ; 
            RECT 13.555 2.605 15.645 2.775 ; 
            RECT 13.69 1.58 16.49 1.75 ; 
            RECT 13.985 0.085 14.155 0.65 ; 
            RECT 13.985 2.07 15.3 2.24 ; 
            RECT 13.985 2.24 14.155 2.4 ; 
            RECT 15.045 0.085 15.215 0.65 ; 
            RECT 15.045 2.24 15.215 2.4 ; 
            RECT 15.475 2.07 15.645 2.605 ; 
            RECT 15.875 2.07 16.075 2.24 ; 
            RECT 15.905 0.085 16.075 0.65 ; 
            RECT 15.905 2.24 16.075 3.16 ; 
            RECT 16.32 1.75 16.49 4.335 ; 
            RECT 16.68 0.085 16.85 5.355 ; 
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
            RECT 1.055 2.635 1.225 2.805 ; 
            RECT 1.065 -0.085 1.235 0.085 ; 
            RECT 1.065 5.355 1.235 5.525 ; 
            RECT 1.485 3.23 1.655 3.4 ; 
            RECT 1.485 4.335 1.655 4.505 ; 
            RECT 1.525 -0.085 1.695 0.085 ; 
            RECT 1.525 5.355 1.695 5.525 ; 
            RECT 1.715 0.545 1.885 0.715 ; 
            RECT 1.75 2.1 1.92 2.27 ; 
            RECT 1.915 2.635 2.085 2.805 ; 
            RECT 1.985 -0.085 2.155 0.085 ; 
            RECT 1.985 5.355 2.155 5.525 ; 
            RECT 2.115 0.455 2.285 0.625 ; 
            RECT 2.345 3.655 2.515 3.825 ; 
            RECT 2.345 4.815 2.515 4.985 ; 
            RECT 2.445 -0.085 2.615 0.085 ; 
            RECT 2.445 5.355 2.615 5.525 ; 
            RECT 2.51 0.545 2.68 0.715 ; 
            RECT 2.76 1.275 2.93 1.445 ; 
            RECT 2.775 2.635 2.945 2.805 ; 
            RECT 2.905 -0.085 3.075 0.085 ; 
            RECT 2.905 5.355 3.075 5.525 ; 
            RECT 3.145 2.1 3.315 2.27 ; 
            RECT 3.365 -0.085 3.535 0.085 ; 
            RECT 3.365 5.355 3.535 5.525 ; 
            RECT 3.575 0.925 3.745 1.095 ; 
            RECT 3.74 3.655 3.91 3.825 ; 
            RECT 3.74 4.395 3.91 4.565 ; 
            RECT 3.825 -0.085 3.995 0.085 ; 
            RECT 3.825 2.1 3.995 2.27 ; 
            RECT 3.825 5.355 3.995 5.525 ; 
            RECT 4.075 0.545 4.245 0.715 ; 
            RECT 4.075 1.445 4.245 1.615 ; 
            RECT 4.285 -0.085 4.455 0.085 ; 
            RECT 4.285 5.355 4.455 5.525 ; 
            RECT 4.4 3.57 4.57 3.74 ; 
            RECT 4.515 2.635 4.685 2.805 ; 
            RECT 4.745 -0.085 4.915 0.085 ; 
            RECT 4.745 5.355 4.915 5.525 ; 
            RECT 4.755 0.545 4.925 0.715 ; 
            RECT 4.755 1.445 4.925 1.615 ; 
            RECT 4.78 3.655 4.95 3.825 ; 
            RECT 4.885 3.16 5.055 3.33 ; 
            RECT 5.15 4.505 5.32 4.675 ; 
            RECT 5.205 -0.085 5.375 0.085 ; 
            RECT 5.205 5.355 5.375 5.525 ; 
            RECT 5.225 2.1 5.395 2.27 ; 
            RECT 5.255 0.925 5.425 1.095 ; 
            RECT 5.525 3.23 5.695 3.4 ; 
            RECT 5.525 4.76 5.695 4.93 ; 
            RECT 5.61 0.545 5.78 0.715 ; 
            RECT 5.665 -0.085 5.835 0.085 ; 
            RECT 5.665 5.355 5.835 5.525 ; 
            RECT 6.035 2.1 6.205 2.27 ; 
            RECT 6.1 2.635 6.27 2.805 ; 
            RECT 6.125 -0.085 6.295 0.085 ; 
            RECT 6.125 5.355 6.295 5.525 ; 
            RECT 6.315 4.335 6.485 4.505 ; 
            RECT 6.375 0.545 6.545 0.715 ; 
            RECT 6.375 1.275 6.545 1.445 ; 
            RECT 6.585 -0.085 6.755 0.085 ; 
            RECT 6.585 5.355 6.755 5.525 ; 
            RECT 6.7 3.995 6.87 4.165 ; 
            RECT 6.715 2.635 6.885 2.805 ; 
            RECT 7.045 -0.085 7.215 0.085 ; 
            RECT 7.045 5.355 7.215 5.525 ; 
            RECT 7.05 4.395 7.22 4.565 ; 
            RECT 7.055 2.1 7.225 2.27 ; 
            RECT 7.115 4.83 7.285 5 ; 
            RECT 7.13 3.16 7.3 3.33 ; 
            RECT 7.225 0.45 7.395 0.62 ; 
            RECT 7.39 3.625 7.56 3.795 ; 
            RECT 7.505 -0.085 7.675 0.085 ; 
            RECT 7.505 5.355 7.675 5.525 ; 
            RECT 7.575 2.635 7.745 2.805 ; 
            RECT 7.735 3.995 7.905 4.165 ; 
            RECT 7.95 0.45 8.12 0.62 ; 
            RECT 7.95 2.1 8.12 2.27 ; 
            RECT 7.965 -0.085 8.135 0.085 ; 
            RECT 7.965 5.355 8.135 5.525 ; 
            RECT 8.245 3.16 8.415 3.33 ; 
            RECT 8.245 3.61 8.415 3.78 ; 
            RECT 8.32 4.395 8.49 4.565 ; 
            RECT 8.425 -0.085 8.595 0.085 ; 
            RECT 8.425 5.355 8.595 5.525 ; 
            RECT 8.45 0.545 8.62 0.715 ; 
            RECT 8.615 2.635 8.785 2.805 ; 
            RECT 8.615 3.57 8.785 3.74 ; 
            RECT 8.67 2.07 8.84 2.24 ; 
            RECT 8.84 4.335 9.01 4.505 ; 
            RECT 8.885 -0.085 9.055 0.085 ; 
            RECT 8.885 5.355 9.055 5.525 ; 
            RECT 9.075 2.055 9.245 2.225 ; 
            RECT 9.265 3.655 9.435 3.825 ; 
            RECT 9.265 4.675 9.435 4.845 ; 
            RECT 9.345 -0.085 9.515 0.085 ; 
            RECT 9.345 5.355 9.515 5.525 ; 
            RECT 9.435 1.7 9.605 1.87 ; 
            RECT 9.805 -0.085 9.975 0.085 ; 
            RECT 9.805 5.355 9.975 5.525 ; 
            RECT 9.955 0.925 10.125 1.095 ; 
            RECT 10.265 -0.085 10.435 0.085 ; 
            RECT 10.265 5.355 10.435 5.525 ; 
            RECT 10.635 0.925 10.805 1.095 ; 
            RECT 10.725 -0.085 10.895 0.085 ; 
            RECT 10.725 5.355 10.895 5.525 ; 
            RECT 11.185 -0.085 11.355 0.085 ; 
            RECT 11.185 5.355 11.355 5.525 ; 
            RECT 11.645 -0.085 11.815 0.085 ; 
            RECT 11.645 5.355 11.815 5.525 ; 
            RECT 12.105 -0.085 12.275 0.085 ; 
            RECT 12.105 5.355 12.275 5.525 ; 
            RECT 12.155 0.935 12.325 1.105 ; 
            RECT 12.155 3.16 12.325 3.33 ; 
            RECT 12.495 0.545 12.665 0.715 ; 
            RECT 12.495 1.955 12.665 2.125 ; 
            RECT 12.565 -0.085 12.735 0.085 ; 
            RECT 12.565 5.355 12.735 5.525 ; 
            RECT 12.835 3.16 13.005 3.33 ; 
            RECT 12.92 1.275 13.09 1.445 ; 
            RECT 12.92 1.785 13.09 1.955 ; 
            RECT 13.025 -0.085 13.195 0.085 ; 
            RECT 13.025 5.355 13.195 5.525 ; 
            RECT 13.485 -0.085 13.655 0.085 ; 
            RECT 13.485 5.355 13.655 5.525 ; 
            RECT 13.6 0.545 13.77 0.715 ; 
            RECT 13.6 1.19 13.77 1.36 ; 
            RECT 13.945 -0.085 14.115 0.085 ; 
            RECT 13.945 5.355 14.115 5.525 ; 
            RECT 14.405 -0.085 14.575 0.085 ; 
            RECT 14.405 5.355 14.575 5.525 ; 
            RECT 14.865 -0.085 15.035 0.085 ; 
            RECT 14.865 5.355 15.035 5.525 ; 
            RECT 15.13 2.07 15.3 2.24 ; 
            RECT 15.325 -0.085 15.495 0.085 ; 
            RECT 15.325 5.355 15.495 5.525 ; 
            RECT 15.385 0.545 15.555 0.715 ; 
            RECT 15.785 -0.085 15.955 0.085 ; 
            RECT 15.785 5.355 15.955 5.525 ; 
            RECT 15.875 2.07 16.045 2.24 ; 
            RECT 16.245 -0.085 16.415 0.085 ; 
            RECT 16.245 5.355 16.415 5.525 ; 
            RECT 16.705 -0.085 16.875 0.085 ; 
            RECT 16.705 5.355 16.875 5.525 ; 
        LAYER met1 ;
            RECT 0.165 0.485 0.395 0.775 ; 
            RECT 0.165 1.215 0.395 1.505 ; 
            RECT 0.21 0.775 0.35 1.215 ; 
            RECT 0.595 4.02 0.825 4.31 ; 
            RECT 0.595 4.755 0.825 5.045 ; 
            RECT 0.64 4.31 0.78 4.755 ; 
            RECT 1.455 3.17 1.685 3.245 ; 
            RECT 1.455 3.245 4.23 3.385 ; 
            RECT 1.455 3.385 1.685 3.46 ; 
            RECT 1.455 4.275 1.685 4.565 ; 
            RECT 1.5 3.46 1.64 4.275 ; 
            RECT 1.685 0.485 1.915 0.775 ; 
            RECT 1.72 2.04 1.95 2.115 ; 
            RECT 1.72 2.115 3.345 2.255 ; 
            RECT 1.72 2.255 1.95 2.33 ; 
            RECT 1.73 0.775 1.915 0.865 ; 
            RECT 1.73 0.865 2.665 1.005 ; 
            RECT 2.07 0.38 2.33 0.7 ; 
            RECT 2.315 3.595 2.545 3.885 ; 
            RECT 2.315 4.755 2.545 4.875 ; 
            RECT 2.315 4.875 5.305 5.015 ; 
            RECT 2.315 5.015 2.545 5.045 ; 
            RECT 2.36 3.885 2.5 4.755 ; 
            RECT 2.48 0.485 2.71 0.775 ; 
            RECT 2.48 0.775 2.665 0.865 ; 
            RECT 2.525 1.005 2.665 1.215 ; 
            RECT 2.525 1.215 2.96 1.43 ; 
            RECT 2.73 1.43 2.96 1.505 ; 
            RECT 3.115 2.04 3.345 2.115 ; 
            RECT 3.115 2.255 3.345 2.33 ; 
            RECT 3.71 3.595 3.94 3.885 ; 
            RECT 3.71 4.335 3.94 4.625 ; 
            RECT 3.755 3.885 3.895 4.335 ; 
            RECT 3.795 2.04 4.025 2.115 ; 
            RECT 3.795 2.115 8.15 2.255 ; 
            RECT 3.795 2.255 4.025 2.33 ; 
            RECT 4.045 1.385 4.275 1.46 ; 
            RECT 4.045 1.46 4.955 1.6 ; 
            RECT 4.045 1.6 4.275 1.675 ; 
            RECT 4.09 3.385 4.23 4.095 ; 
            RECT 4.09 4.095 4.935 4.235 ; 
            RECT 4.37 3.51 4.6 3.8 ; 
            RECT 4.415 3.175 5.085 3.315 ; 
            RECT 4.415 3.315 4.555 3.51 ; 
            RECT 4.725 1.385 4.955 1.46 ; 
            RECT 4.725 1.6 4.955 1.675 ; 
            RECT 4.75 3.595 4.98 3.885 ; 
            RECT 4.795 3.885 4.935 4.095 ; 
            RECT 4.855 3.1 5.085 3.175 ; 
            RECT 4.855 3.315 5.085 3.39 ; 
            RECT 5.12 4.445 5.35 4.735 ; 
            RECT 5.12 4.735 5.305 4.875 ; 
            RECT 5.195 2.04 5.425 2.115 ; 
            RECT 5.195 2.255 5.425 2.33 ; 
            RECT 5.495 3.17 5.725 3.175 ; 
            RECT 5.495 3.175 7.33 3.315 ; 
            RECT 5.495 3.315 5.725 3.46 ; 
            RECT 5.495 4.7 5.725 4.845 ; 
            RECT 5.495 4.845 7.315 4.985 ; 
            RECT 5.495 4.985 5.725 4.99 ; 
            RECT 5.54 3.46 5.68 4.7 ; 
            RECT 6.005 2.04 6.235 2.115 ; 
            RECT 6.005 2.255 6.235 2.33 ; 
            RECT 6.285 4.275 6.515 4.565 ; 
            RECT 6.33 3.64 7.59 3.78 ; 
            RECT 6.33 3.78 6.47 4.275 ; 
            RECT 6.67 3.935 6.9 4.01 ; 
            RECT 6.67 4.01 7.935 4.15 ; 
            RECT 6.67 4.15 6.9 4.225 ; 
            RECT 7.025 2.04 7.255 2.115 ; 
            RECT 7.025 2.255 7.255 2.33 ; 
            RECT 7.085 4.77 7.315 4.845 ; 
            RECT 7.085 4.985 7.315 5.06 ; 
            RECT 7.1 3.1 7.33 3.175 ; 
            RECT 7.1 3.315 7.33 3.39 ; 
            RECT 7.195 0.39 7.425 0.465 ; 
            RECT 7.195 0.465 8.15 0.605 ; 
            RECT 7.195 0.605 7.425 0.68 ; 
            RECT 7.36 3.565 7.59 3.64 ; 
            RECT 7.36 3.78 7.59 3.855 ; 
            RECT 7.705 3.935 7.935 4.01 ; 
            RECT 7.705 4.15 7.935 4.225 ; 
            RECT 7.92 0.39 8.15 0.465 ; 
            RECT 7.92 0.605 8.15 0.68 ; 
            RECT 7.92 2.04 8.15 2.115 ; 
            RECT 7.92 2.255 8.15 2.33 ; 
            RECT 8.215 3.1 8.445 3.175 ; 
            RECT 8.215 3.175 8.77 3.315 ; 
            RECT 8.215 3.315 8.445 3.39 ; 
            RECT 8.215 3.55 8.445 3.84 ; 
            RECT 8.26 3.84 8.4 4.01 ; 
            RECT 8.26 4.01 8.995 4.15 ; 
            RECT 8.42 0.485 8.65 0.56 ; 
            RECT 8.42 0.56 12.695 0.7 ; 
            RECT 8.42 0.7 8.65 0.775 ; 
            RECT 8.585 3.51 8.815 3.8 ; 
            RECT 8.63 3.315 8.77 3.51 ; 
            RECT 8.64 2.01 8.87 2.3 ; 
            RECT 8.685 1.715 9.635 1.855 ; 
            RECT 8.685 1.855 8.825 2.01 ; 
            RECT 8.81 4.15 8.995 4.275 ; 
            RECT 8.81 4.275 9.04 4.565 ; 
            RECT 9.045 1.995 9.275 2.07 ; 
            RECT 9.045 2.07 12.31 2.21 ; 
            RECT 9.045 2.21 9.275 2.285 ; 
            RECT 9.405 1.64 9.635 1.715 ; 
            RECT 9.405 1.855 9.635 1.93 ; 
            RECT 12.125 0.875 12.355 1.165 ; 
            RECT 12.125 3.1 12.355 3.175 ; 
            RECT 12.125 3.175 13.035 3.315 ; 
            RECT 12.125 3.315 12.355 3.39 ; 
            RECT 12.17 1.165 12.31 2.07 ; 
            RECT 12.465 0.485 12.695 0.56 ; 
            RECT 12.465 0.7 12.695 0.775 ; 
            RECT 12.465 1.895 12.695 2.185 ; 
            RECT 12.51 0.775 12.65 1.895 ; 
            RECT 12.805 3.1 13.035 3.175 ; 
            RECT 12.805 3.315 13.035 3.39 ; 
            RECT 15.1 2.01 15.33 2.085 ; 
            RECT 15.1 2.085 16.075 2.225 ; 
            RECT 15.1 2.225 15.33 2.3 ; 
            RECT 15.845 2.01 16.075 2.085 ; 
            RECT 15.845 2.225 16.075 2.3 ; 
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

