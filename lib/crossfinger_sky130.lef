VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO cf__mux2i_1
    CLASS CORE  ;
    FOREIGN cf__mux2i_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.68 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.615 0.28 1.785 0.44 ; 
                RECT 1.615 0.44 2.08 0.61 ; 
                RECT 2.885 2.11 3.4 2.28 ; 
                RECT 2.885 2.28 3.055 2.44 ; 
                RECT 3.23 0.44 3.4 2.11 ; 
            LAYER met1 ;
                RECT 1.88 0.38 2.11 0.455 ; 
                RECT 1.88 0.455 3.43 0.595 ; 
                RECT 1.88 0.595 2.11 0.67 ; 
                RECT 3.2 0.38 3.43 0.455 ; 
                RECT 3.2 0.595 3.43 0.67 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.615 2.11 2.08 2.28 ; 
                RECT 1.615 2.28 1.785 2.44 ; 
                RECT 2.72 0.44 3.055 0.61 ; 
                RECT 2.72 0.61 2.89 1.36 ; 
                RECT 2.885 0.28 3.055 0.44 ; 
            LAYER met1 ;
                RECT 1.88 2.05 2.11 2.34 ; 
                RECT 1.925 1.205 2.92 1.345 ; 
                RECT 1.925 1.345 2.065 2.05 ; 
                RECT 2.69 1.13 2.92 1.205 ; 
                RECT 2.69 1.345 2.92 1.42 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.825 1.015 ; 
                RECT 0.655 0.815 0.825 0.845 ; 
                RECT 2.59 1.66 3.06 1.83 ; 
                RECT 2.89 1.63 3.06 1.66 ; 
            LAYER met1 ;
                RECT 0.625 0.755 0.855 1.045 ; 
                RECT 0.67 0.47 1.74 0.61 ; 
                RECT 0.67 0.61 0.81 0.755 ; 
                RECT 1.6 0.61 1.74 0.845 ; 
                RECT 1.6 0.845 3.215 0.985 ; 
                RECT 2.86 1.57 3.215 1.785 ; 
                RECT 2.86 1.785 3.09 1.86 ; 
                RECT 3.075 0.985 3.215 1.57 ; 
        END 
    END S 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.055 0.28 1.225 1.02 ; 
                RECT 1.055 2.04 1.225 2.44 ; 
            LAYER met1 ;
                RECT 1.025 0.79 1.255 1.08 ; 
                RECT 1.025 1.98 1.255 2.27 ; 
                RECT 1.07 1.08 1.21 1.98 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 3.68 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 3.68 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 3.68 2.72 ; 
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
            RECT 0 2.635 3.68 2.805 ; 
            RECT 0.195 0.28 0.365 0.625 ; 
            RECT 0.195 1.19 1.755 1.36 ; 
            RECT 0.195 1.36 0.365 2.44 ; 
            RECT 0.625 0.085 0.795 0.61 ; 
            RECT 0.625 2.11 0.795 2.635 ; 
            RECT 0.76 1.66 2.42 1.83 ; 
            RECT 1.585 0.845 2.08 1.015 ; 
            RECT 1.585 1.015 1.755 1.19 ; 
            RECT 2.25 0.28 2.42 1.66 ; 
            RECT 2.25 1.83 2.42 2.44 ; 
        LAYER met1 ;
            RECT 0.165 0.395 0.395 0.685 ; 
            RECT 0.165 1.13 0.395 1.42 ; 
            RECT 0.21 0.685 0.35 1.13 ; 
    END 
END cf__mux2i_1 
MACRO cf__mux2_1
    CLASS CORE  ;
    FOREIGN cf__mux2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.6 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.195 2.11 0.66 2.28 ; 
                RECT 0.195 2.28 0.365 2.44 ; 
                RECT 0.49 1.36 0.66 2.11 ; 
                RECT 1.465 0.28 1.635 0.44 ; 
                RECT 1.465 0.44 1.665 0.61 ; 
                RECT 1.495 0.61 1.665 0.625 ; 
            LAYER met1 ;
                RECT 0.46 1.3 0.69 1.375 ; 
                RECT 0.46 1.375 1.65 1.515 ; 
                RECT 0.46 1.515 0.69 1.59 ; 
                RECT 1.465 0.395 1.695 0.685 ; 
                RECT 1.51 0.685 1.65 1.375 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.165 0.44 0.365 0.61 ; 
                RECT 0.195 0.28 0.365 0.44 ; 
                RECT 1.17 2.11 1.635 2.28 ; 
                RECT 1.465 2.28 1.635 2.44 ; 
            LAYER met1 ;
                RECT 0.135 0.38 0.365 0.67 ; 
                RECT 0.18 0.67 0.32 1.8 ; 
                RECT 0.18 1.8 1.325 1.94 ; 
                RECT 1.14 1.94 1.325 2.05 ; 
                RECT 1.14 2.05 1.37 2.34 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.66 1.015 ; 
                RECT 0.49 1.015 0.66 1.02 ; 
                RECT 1.17 0.85 2.49 1.015 ; 
                RECT 1.17 1.015 2.33 1.02 ; 
                RECT 2.16 0.845 2.49 0.85 ; 
            LAYER met1 ;
                RECT 0.46 0.79 0.69 0.865 ; 
                RECT 0.46 0.865 1.37 1.005 ; 
                RECT 0.46 1.005 0.69 1.08 ; 
                RECT 1.14 0.79 1.37 0.865 ; 
                RECT 1.14 1.005 1.37 1.08 ; 
        END 
    END S 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.015 0.28 3.185 1.02 ; 
                RECT 3.015 2.04 3.185 2.44 ; 
            LAYER met1 ;
                RECT 2.985 0.79 3.215 1.08 ; 
                RECT 2.985 1.98 3.215 2.27 ; 
                RECT 3.03 1.08 3.17 1.98 ; 
        END 
    END X 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 4.6 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 4.6 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 4.6 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 4.6 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 4.6 0.085 ; 
            RECT 0 2.635 4.6 2.805 ; 
            RECT 0.83 0.28 1 1.19 ; 
            RECT 0.83 1.19 3.585 1.36 ; 
            RECT 0.83 1.36 1 2.44 ; 
            RECT 1.17 1.66 2.04 1.7 ; 
            RECT 1.17 1.7 1.5 1.83 ; 
            RECT 1.33 1.53 2.04 1.66 ; 
            RECT 1.87 0.44 2.195 0.61 ; 
            RECT 1.87 0.61 2.04 0.625 ; 
            RECT 1.87 1.7 2.04 2.11 ; 
            RECT 1.87 2.11 2.195 2.28 ; 
            RECT 2.025 0.28 2.195 0.44 ; 
            RECT 2.025 2.28 2.195 2.44 ; 
            RECT 2.455 0.085 2.625 0.61 ; 
            RECT 2.455 2.11 2.625 2.635 ; 
            RECT 3.15 1.66 4.25 1.83 ; 
            RECT 3.415 0.845 3.91 1.015 ; 
            RECT 3.415 1.015 3.585 1.19 ; 
            RECT 3.445 0.085 3.615 0.61 ; 
            RECT 3.445 2.11 3.615 2.635 ; 
            RECT 3.875 0.28 4.045 0.44 ; 
            RECT 3.875 0.44 4.25 0.61 ; 
            RECT 3.875 1.83 4.25 2.125 ; 
            RECT 3.875 2.125 4.045 2.44 ; 
            RECT 4.08 0.61 4.25 1.66 ; 
        LAYER met1 ;
            RECT 1.84 0.395 2.07 0.685 ; 
            RECT 1.84 1.47 2.07 1.76 ; 
            RECT 1.885 0.685 2.025 1.47 ; 
    END 
END cf__mux2_1 
MACRO cf__mux2i_2
    CLASS CORE  ;
    FOREIGN cf__mux2i_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.68 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.045 2.11 2.51 2.28 ; 
                RECT 2.045 2.28 2.215 2.44 ; 
                RECT 3.315 0.28 3.485 0.44 ; 
                RECT 3.315 0.44 3.515 0.61 ; 
                RECT 3.345 0.61 3.515 0.625 ; 
            LAYER met1 ;
                RECT 2.31 2.05 2.54 2.34 ; 
                RECT 2.37 1.8 3.5 1.94 ; 
                RECT 2.37 1.94 2.54 2.05 ; 
                RECT 3.315 0.395 3.545 0.685 ; 
                RECT 3.36 0.685 3.5 1.8 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.955 0.44 2.215 0.61 ; 
                RECT 1.955 0.61 2.125 0.68 ; 
                RECT 2.045 0.28 2.215 0.44 ; 
                RECT 3.02 1.36 3.19 2.11 ; 
                RECT 3.02 2.11 3.485 2.28 ; 
                RECT 3.315 2.28 3.485 2.44 ; 
            LAYER met1 ;
                RECT 1.925 0.45 2.155 0.74 ; 
                RECT 1.97 0.74 2.11 1.29 ; 
                RECT 1.97 1.29 3.175 1.3 ; 
                RECT 1.97 1.3 3.22 1.43 ; 
                RECT 2.99 1.43 3.22 1.59 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.19 1.66 2.51 1.83 ; 
        END 
    END S 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.595 0.44 0.795 0.61 ; 
                RECT 0.595 0.61 0.765 0.625 ; 
                RECT 0.595 1.19 0.765 2.11 ; 
                RECT 0.595 2.11 0.795 2.28 ; 
                RECT 0.625 0.28 0.795 0.44 ; 
                RECT 0.625 2.28 0.795 2.44 ; 
            LAYER met1 ;
                RECT 0.565 0.395 0.795 0.685 ; 
                RECT 0.565 1.13 0.795 1.42 ; 
                RECT 0.61 0.685 0.75 1.13 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 3.68 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 3.68 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 3.68 2.72 ; 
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
            RECT 0 2.635 3.68 2.805 ; 
            RECT 0.195 0.085 0.365 0.61 ; 
            RECT 0.195 2.11 0.365 2.635 ; 
            RECT 0.33 0.845 1.255 1.015 ; 
            RECT 1.055 0.085 1.225 0.61 ; 
            RECT 1.055 2.11 1.225 2.635 ; 
            RECT 1.085 1.015 1.255 1.275 ; 
            RECT 1.085 1.275 2.85 1.445 ; 
            RECT 1.47 0.44 1.655 0.61 ; 
            RECT 1.47 0.61 1.64 0.85 ; 
            RECT 1.47 0.85 2.51 1.02 ; 
            RECT 1.47 1.02 1.64 1.105 ; 
            RECT 1.47 2.04 1.655 2.21 ; 
            RECT 1.485 0.28 1.655 0.44 ; 
            RECT 1.485 2.21 1.655 2.44 ; 
            RECT 2.68 0.28 2.85 1.275 ; 
            RECT 2.68 1.445 2.85 2.44 ; 
            RECT 3.02 0.845 3.35 1.015 ; 
            RECT 3.02 1.015 3.19 1.02 ; 
        LAYER met1 ;
            RECT 1.44 0.875 1.67 1.165 ; 
            RECT 1.44 1.98 1.67 2.27 ; 
            RECT 1.485 1.165 1.625 1.98 ; 
            RECT 2.31 0.79 2.54 0.865 ; 
            RECT 2.31 0.865 3.22 1.005 ; 
            RECT 2.31 1.005 2.54 1.08 ; 
            RECT 2.99 0.79 3.22 0.865 ; 
            RECT 2.99 1.005 3.22 1.08 ; 
    END 
END cf__mux2i_2 
MACRO cf__mux2_2
    CLASS CORE  ;
    FOREIGN cf__mux2_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.06 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.195 2.11 0.66 2.28 ; 
                RECT 0.195 2.28 0.365 2.44 ; 
                RECT 0.49 1.36 0.66 2.11 ; 
                RECT 1.465 0.28 1.635 0.44 ; 
                RECT 1.465 0.44 1.665 0.61 ; 
                RECT 1.495 0.61 1.665 0.625 ; 
            LAYER met1 ;
                RECT 0.46 1.3 0.69 1.375 ; 
                RECT 0.46 1.375 1.65 1.515 ; 
                RECT 0.46 1.515 0.69 1.59 ; 
                RECT 1.465 0.395 1.695 0.685 ; 
                RECT 1.51 0.685 1.65 1.375 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.165 0.44 0.365 0.61 ; 
                RECT 0.195 0.28 0.365 0.44 ; 
                RECT 1.17 2.11 1.635 2.28 ; 
                RECT 1.465 2.28 1.635 2.44 ; 
            LAYER met1 ;
                RECT 0.135 0.38 0.365 0.67 ; 
                RECT 0.18 0.67 0.32 1.8 ; 
                RECT 0.18 1.8 1.325 1.94 ; 
                RECT 1.14 1.94 1.325 2.05 ; 
                RECT 1.14 2.05 1.37 2.34 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.66 1.015 ; 
                RECT 0.49 1.015 0.66 1.02 ; 
                RECT 1.17 0.85 2.49 1.015 ; 
                RECT 1.17 1.015 2.33 1.02 ; 
                RECT 2.16 0.845 2.49 0.85 ; 
            LAYER met1 ;
                RECT 0.46 0.79 0.69 0.865 ; 
                RECT 0.46 0.865 1.37 1.005 ; 
                RECT 0.46 1.005 0.69 1.08 ; 
                RECT 1.14 0.79 1.37 0.865 ; 
                RECT 1.14 1.005 1.37 1.08 ; 
        END 
    END S 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.445 0.28 3.615 1.02 ; 
                RECT 3.445 2.04 3.615 2.44 ; 
            LAYER met1 ;
                RECT 3.415 0.79 3.645 1.08 ; 
                RECT 3.415 1.98 3.645 2.27 ; 
                RECT 3.46 1.08 3.6 1.98 ; 
        END 
    END X 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 5.06 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 5.06 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 5.06 2.72 ; 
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
            RECT 0 2.635 5.06 2.805 ; 
            RECT 0.83 0.28 1 1.19 ; 
            RECT 0.83 1.19 4.015 1.36 ; 
            RECT 0.83 1.36 1 2.44 ; 
            RECT 1.17 1.66 2.04 1.7 ; 
            RECT 1.17 1.7 1.5 1.83 ; 
            RECT 1.33 1.53 2.04 1.66 ; 
            RECT 1.87 0.44 2.195 0.61 ; 
            RECT 1.87 0.61 2.04 0.625 ; 
            RECT 1.87 1.7 2.04 2.11 ; 
            RECT 1.87 2.11 2.195 2.28 ; 
            RECT 2.025 0.28 2.195 0.44 ; 
            RECT 2.025 2.28 2.195 2.44 ; 
            RECT 2.455 0.085 2.625 0.61 ; 
            RECT 2.455 2.11 2.625 2.635 ; 
            RECT 3.015 0.085 3.185 0.61 ; 
            RECT 3.015 2.11 3.185 2.635 ; 
            RECT 3.15 1.66 4.76 1.83 ; 
            RECT 3.845 0.845 4.34 1.015 ; 
            RECT 3.845 1.015 4.015 1.19 ; 
            RECT 3.875 0.085 4.045 0.61 ; 
            RECT 3.875 2.11 4.045 2.635 ; 
            RECT 4.305 0.28 4.475 0.44 ; 
            RECT 4.305 0.44 4.76 0.61 ; 
            RECT 4.305 1.83 4.76 2.125 ; 
            RECT 4.305 2.125 4.475 2.44 ; 
            RECT 4.59 0.61 4.76 1.66 ; 
        LAYER met1 ;
            RECT 1.84 0.395 2.07 0.685 ; 
            RECT 1.84 1.47 2.07 1.76 ; 
            RECT 1.885 0.685 2.025 1.47 ; 
    END 
END cf__mux2_2 
MACRO cf__mux2i_4
    CLASS CORE  ;
    FOREIGN cf__mux2i_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.6 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.905 2.11 3.37 2.28 ; 
                RECT 2.905 2.28 3.075 2.44 ; 
                RECT 4.175 0.28 4.345 0.44 ; 
                RECT 4.175 0.44 4.42 0.61 ; 
                RECT 4.25 0.61 4.42 0.625 ; 
            LAYER met1 ;
                RECT 3.17 2.05 3.4 2.34 ; 
                RECT 3.215 1.8 4.49 1.94 ; 
                RECT 3.215 1.94 3.4 2.05 ; 
                RECT 4.22 0.395 4.45 0.47 ; 
                RECT 4.22 0.47 4.49 0.685 ; 
                RECT 4.35 0.685 4.49 1.8 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.905 0.28 3.075 0.44 ; 
                RECT 2.905 0.44 3.23 0.61 ; 
                RECT 3.06 0.61 3.23 1.105 ; 
                RECT 4.01 1.275 4.18 2.11 ; 
                RECT 4.01 2.11 4.345 2.28 ; 
                RECT 4.175 2.28 4.345 2.44 ; 
            LAYER met1 ;
                RECT 3.03 0.875 3.26 1.165 ; 
                RECT 3.075 1.165 3.26 1.29 ; 
                RECT 3.075 1.29 4.21 1.43 ; 
                RECT 3.98 1.215 4.21 1.29 ; 
                RECT 3.98 1.43 4.21 1.505 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.05 1.66 3.37 1.83 ; 
        END 
    END S 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.625 0.28 0.795 0.44 ; 
                RECT 0.625 0.44 0.85 0.61 ; 
                RECT 0.625 2.11 0.85 2.28 ; 
                RECT 0.625 2.28 0.795 2.44 ; 
                RECT 0.68 1.19 0.85 1.7 ; 
                RECT 0.68 1.7 1.655 1.87 ; 
                RECT 0.68 1.87 0.85 2.11 ; 
                RECT 1.445 0.44 1.655 0.61 ; 
                RECT 1.485 0.28 1.655 0.44 ; 
                RECT 1.485 1.87 1.655 2.44 ; 
            LAYER met1 ;
                RECT 0.65 0.38 0.88 0.455 ; 
                RECT 0.65 0.455 1.645 0.595 ; 
                RECT 0.65 0.595 0.88 0.67 ; 
                RECT 0.65 1.13 0.88 1.42 ; 
                RECT 0.695 0.67 0.835 1.13 ; 
                RECT 1.415 0.38 1.645 0.455 ; 
                RECT 1.415 0.595 1.645 0.67 ; 
        END 
    END Y 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 4.6 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 4.6 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 4.6 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 4.6 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 4.6 0.085 ; 
            RECT 0 2.635 4.6 2.805 ; 
            RECT 0.195 0.085 0.365 0.61 ; 
            RECT 0.195 2.11 0.365 2.635 ; 
            RECT 0.33 0.845 2.115 1.015 ; 
            RECT 1.055 0.085 1.225 0.61 ; 
            RECT 1.055 2.11 1.225 2.635 ; 
            RECT 1.915 0.085 2.085 0.61 ; 
            RECT 1.915 2.11 2.085 2.635 ; 
            RECT 1.945 1.015 2.115 1.275 ; 
            RECT 1.945 1.275 3.71 1.445 ; 
            RECT 2.295 2.095 2.465 2.11 ; 
            RECT 2.295 2.11 2.515 2.28 ; 
            RECT 2.345 0.28 2.515 0.44 ; 
            RECT 2.345 0.44 2.72 0.61 ; 
            RECT 2.345 0.61 2.515 1.105 ; 
            RECT 2.345 2.28 2.515 2.44 ; 
            RECT 3.54 0.28 3.71 1.275 ; 
            RECT 3.54 1.445 3.71 2.44 ; 
            RECT 3.88 0.845 4.21 1.015 ; 
        LAYER met1 ;
            RECT 2.065 0.95 2.545 1.165 ; 
            RECT 2.065 1.165 2.205 2.035 ; 
            RECT 2.065 2.035 2.495 2.25 ; 
            RECT 2.265 2.25 2.495 2.325 ; 
            RECT 2.315 0.875 2.545 0.95 ; 
            RECT 2.52 0.38 2.75 0.455 ; 
            RECT 2.52 0.455 3.895 0.595 ; 
            RECT 2.52 0.595 2.75 0.67 ; 
            RECT 3.755 0.595 3.895 0.785 ; 
            RECT 3.755 0.785 4.08 1 ; 
            RECT 3.85 1 4.08 1.075 ; 
    END 
END cf__mux2i_4 
MACRO cf__mux2_4
    CLASS CORE  ;
    FOREIGN cf__mux2_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.98 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.195 2.11 0.66 2.28 ; 
                RECT 0.195 2.28 0.365 2.44 ; 
                RECT 0.49 1.36 0.66 2.11 ; 
                RECT 1.465 0.28 1.635 0.44 ; 
                RECT 1.465 0.44 1.665 0.61 ; 
                RECT 1.495 0.61 1.665 0.625 ; 
            LAYER met1 ;
                RECT 0.46 1.3 0.69 1.375 ; 
                RECT 0.46 1.375 1.65 1.515 ; 
                RECT 0.46 1.515 0.69 1.59 ; 
                RECT 1.465 0.395 1.695 0.685 ; 
                RECT 1.51 0.685 1.65 1.375 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.165 0.44 0.365 0.61 ; 
                RECT 0.195 0.28 0.365 0.44 ; 
                RECT 1.17 2.11 1.635 2.28 ; 
                RECT 1.465 2.28 1.635 2.44 ; 
            LAYER met1 ;
                RECT 0.135 0.38 0.365 0.67 ; 
                RECT 0.18 0.67 0.32 1.8 ; 
                RECT 0.18 1.8 1.325 1.94 ; 
                RECT 1.14 1.94 1.325 2.05 ; 
                RECT 1.14 2.05 1.37 2.34 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.66 1.015 ; 
                RECT 0.49 1.015 0.66 1.02 ; 
                RECT 1.17 0.85 2.49 1.015 ; 
                RECT 1.17 1.015 2.33 1.02 ; 
                RECT 2.16 0.845 2.49 0.85 ; 
            LAYER met1 ;
                RECT 0.46 0.79 0.69 0.865 ; 
                RECT 0.46 0.865 1.37 1.005 ; 
                RECT 0.46 1.005 0.69 1.08 ; 
                RECT 1.14 0.79 1.37 0.865 ; 
                RECT 1.14 1.005 1.37 1.08 ; 
        END 
    END S 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 3.445 0.28 3.615 0.815 ; 
                RECT 3.445 0.815 4.475 0.985 ; 
                RECT 3.445 0.985 3.615 1.02 ; 
                RECT 3.445 2.04 3.615 2.44 ; 
                RECT 4.25 2.04 4.475 2.21 ; 
                RECT 4.305 0.28 4.475 0.815 ; 
                RECT 4.305 2.21 4.475 2.44 ; 
            LAYER met1 ;
                RECT 3.415 0.79 3.645 1.08 ; 
                RECT 3.415 1.98 3.645 2.055 ; 
                RECT 3.415 2.055 4.45 2.195 ; 
                RECT 3.415 2.195 3.645 2.27 ; 
                RECT 3.46 1.08 3.6 1.98 ; 
                RECT 4.22 1.98 4.45 2.055 ; 
                RECT 4.22 2.195 4.45 2.27 ; 
        END 
    END X 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 5.98 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 5.98 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 5.98 2.72 ; 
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
            RECT 0 2.635 5.98 2.805 ; 
            RECT 0.83 0.28 1 1.19 ; 
            RECT 0.83 1.19 4.875 1.36 ; 
            RECT 0.83 1.36 1 2.44 ; 
            RECT 1.17 1.66 2.04 1.7 ; 
            RECT 1.17 1.7 1.5 1.83 ; 
            RECT 1.33 1.53 2.04 1.66 ; 
            RECT 1.87 0.44 2.195 0.61 ; 
            RECT 1.87 0.61 2.04 0.625 ; 
            RECT 1.87 1.7 2.04 2.11 ; 
            RECT 1.87 2.11 2.195 2.28 ; 
            RECT 2.025 0.28 2.195 0.44 ; 
            RECT 2.025 2.28 2.195 2.44 ; 
            RECT 2.455 0.085 2.625 0.61 ; 
            RECT 2.455 2.11 2.625 2.635 ; 
            RECT 3.015 0.085 3.185 0.61 ; 
            RECT 3.015 2.11 3.185 2.635 ; 
            RECT 3.15 1.66 5.61 1.83 ; 
            RECT 3.875 0.085 4.045 0.61 ; 
            RECT 3.875 2.11 4.045 2.635 ; 
            RECT 4.705 0.845 5.2 1.015 ; 
            RECT 4.705 1.015 4.875 1.19 ; 
            RECT 4.735 0.085 4.905 0.61 ; 
            RECT 4.735 2.11 4.905 2.635 ; 
            RECT 5.165 0.28 5.335 0.44 ; 
            RECT 5.165 0.44 5.61 0.61 ; 
            RECT 5.165 1.83 5.61 2.125 ; 
            RECT 5.165 2.125 5.335 2.44 ; 
            RECT 5.44 0.61 5.61 1.66 ; 
        LAYER met1 ;
            RECT 1.84 0.395 2.07 0.685 ; 
            RECT 1.84 1.47 2.07 1.76 ; 
            RECT 1.885 0.685 2.025 1.47 ; 
    END 
END cf__mux2_4 
MACRO cf__einvp_1
    CLASS CORE  ;
    FOREIGN cf__einvp_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.76 1.66 1.09 1.83 ; 
        END 
    END A 
    PIN TE 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 1.59 1.015 ; 
        END 
    END TE 
    PIN Z 
        DIRECTION OUTPUT TRISTATE ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.555 0.28 1.725 0.44 ; 
                RECT 1.555 0.44 1.955 0.61 ; 
                RECT 1.555 2.11 1.955 2.28 ; 
                RECT 1.555 2.28 1.725 2.44 ; 
                RECT 1.785 0.61 1.955 2.11 ; 
        END 
    END Z 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 2.3 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 2.3 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 2.3 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 2.3 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ; 
            RECT 0 2.635 2.3 2.805 ; 
            RECT 0.195 0.28 0.365 0.625 ; 
            RECT 0.195 1.19 0.365 1.275 ; 
            RECT 0.195 1.275 1.43 1.445 ; 
            RECT 0.195 1.445 0.365 2.44 ; 
            RECT 0.625 0.085 0.795 0.61 ; 
            RECT 0.625 2.11 0.795 2.635 ; 
            RECT 1.26 1.445 1.43 1.66 ; 
            RECT 1.26 1.66 1.59 1.83 ; 
        LAYER met1 ;
            RECT 0.165 0.395 0.395 0.685 ; 
            RECT 0.165 1.13 0.395 1.42 ; 
            RECT 0.21 0.685 0.35 1.13 ; 
    END 
END cf__einvp_1 
MACRO cf__einvn_1
    CLASS CORE  ;
    FOREIGN cf__einvn_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.76 1.66 1.09 1.83 ; 
        END 
    END A 
    PIN TE_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.66 0.935 ; 
                RECT 0.33 0.935 0.935 1.015 ; 
                RECT 0.49 1.015 0.935 1.105 ; 
                RECT 1.26 1.66 1.615 1.83 ; 
                RECT 1.445 1.19 1.615 1.66 ; 
            LAYER met1 ;
                RECT 0.735 0.875 0.965 1.165 ; 
                RECT 0.78 1.165 0.965 1.205 ; 
                RECT 0.78 1.205 1.645 1.345 ; 
                RECT 1.415 1.13 1.645 1.205 ; 
                RECT 1.415 1.345 1.645 1.42 ; 
        END 
    END TE_B 
    PIN Z 
        DIRECTION OUTPUT TRISTATE ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.555 0.28 1.725 0.44 ; 
                RECT 1.555 0.44 1.955 0.61 ; 
                RECT 1.555 2.11 1.955 2.28 ; 
                RECT 1.555 2.28 1.725 2.44 ; 
                RECT 1.785 0.61 1.955 2.11 ; 
        END 
    END Z 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 2.3 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 2.3 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 2.3 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 2.3 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ; 
            RECT 0 2.635 2.3 2.805 ; 
            RECT 0.195 0.28 0.365 0.44 ; 
            RECT 0.195 0.44 0.425 0.61 ; 
            RECT 0.195 1.275 1.275 1.445 ; 
            RECT 0.195 1.445 0.365 2.44 ; 
            RECT 0.255 0.61 0.425 0.625 ; 
            RECT 0.625 0.085 0.795 0.61 ; 
            RECT 0.625 2.11 0.795 2.635 ; 
            RECT 1.105 0.455 1.275 0.845 ; 
            RECT 1.105 0.845 1.59 1.015 ; 
            RECT 1.105 1.015 1.275 1.275 ; 
        LAYER met1 ;
            RECT 0.225 0.395 0.455 0.47 ; 
            RECT 0.225 0.47 1.305 0.61 ; 
            RECT 0.225 0.61 0.455 0.685 ; 
            RECT 1.075 0.395 1.305 0.47 ; 
            RECT 1.075 0.61 1.305 0.685 ; 
    END 
END cf__einvn_1 
MACRO cf__ebufn_1
    CLASS CORE  ;
    FOREIGN cf__ebufn_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.22 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.76 1.66 1.09 1.83 ; 
        END 
    END A 
    PIN TE_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.825 1.015 ; 
                RECT 0.655 0.815 0.825 0.845 ; 
                RECT 1.645 1.53 2.42 1.66 ; 
                RECT 1.645 1.66 2.58 1.7 ; 
                RECT 2.25 1.7 2.58 1.83 ; 
            LAYER met1 ;
                RECT 0.625 0.755 0.855 1.045 ; 
                RECT 0.67 0.47 1.8 0.61 ; 
                RECT 0.67 0.61 0.81 0.755 ; 
                RECT 1.615 1.47 1.845 1.76 ; 
                RECT 1.66 0.61 1.8 1.47 ; 
        END 
    END TE_B 
    PIN Z 
        DIRECTION OUTPUT TRISTATE ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.545 0.28 2.715 0.44 ; 
                RECT 2.545 0.44 2.975 0.61 ; 
                RECT 2.545 2.11 2.975 2.28 ; 
                RECT 2.545 2.28 2.715 2.44 ; 
                RECT 2.805 0.61 2.975 2.11 ; 
        END 
    END Z 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 3.22 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 3.22 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 3.22 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 3.22 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 3.22 0.085 ; 
            RECT 0 2.635 3.22 2.805 ; 
            RECT 0.195 0.28 0.365 0.625 ; 
            RECT 0.195 1.19 2.42 1.36 ; 
            RECT 0.195 1.36 0.365 2.44 ; 
            RECT 0.625 0.085 0.795 0.61 ; 
            RECT 0.625 2.11 0.795 2.635 ; 
            RECT 1.055 0.28 1.225 0.845 ; 
            RECT 1.055 0.845 2.08 1.015 ; 
            RECT 1.055 2.11 1.445 2.28 ; 
            RECT 1.055 2.28 1.225 2.44 ; 
            RECT 1.275 1.015 1.445 1.02 ; 
            RECT 1.275 1.53 1.445 2.11 ; 
            RECT 1.615 0.085 1.785 0.61 ; 
            RECT 1.615 2.11 1.785 2.635 ; 
            RECT 2.25 0.845 2.58 1.015 ; 
            RECT 2.25 1.015 2.42 1.19 ; 
        LAYER met1 ;
            RECT 0.165 0.395 0.395 0.685 ; 
            RECT 0.165 1.13 0.395 1.42 ; 
            RECT 0.21 0.685 0.35 1.13 ; 
            RECT 1.245 0.79 1.475 1.08 ; 
            RECT 1.245 1.47 1.475 1.76 ; 
            RECT 1.29 1.08 1.43 1.47 ; 
    END 
END cf__ebufn_1 
MACRO cf__einvp_2
    CLASS CORE  ;
    FOREIGN cf__einvp_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.22 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.76 1.66 1.09 1.83 ; 
                RECT 0.92 1.63 1.09 1.66 ; 
                RECT 2.19 0.845 2.52 1.015 ; 
                RECT 2.19 1.015 2.36 1.8 ; 
            LAYER met1 ;
                RECT 0.89 1.57 1.12 1.645 ; 
                RECT 0.89 1.645 2.39 1.785 ; 
                RECT 0.89 1.785 1.12 1.86 ; 
                RECT 2.16 1.57 2.39 1.645 ; 
                RECT 2.16 1.785 2.39 1.86 ; 
        END 
    END A 
    PIN TE 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 2.02 1.015 ; 
        END 
    END TE 
    PIN Z 
        DIRECTION OUTPUT TRISTATE ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.02 0.44 1.725 0.61 ; 
                RECT 1.02 2.11 1.725 2.28 ; 
                RECT 1.555 0.28 1.725 0.44 ; 
                RECT 1.555 2.28 1.725 2.44 ; 
            LAYER met1 ;
                RECT 0.61 0.455 1.22 0.595 ; 
                RECT 0.61 0.595 0.75 2.125 ; 
                RECT 0.61 2.125 1.22 2.265 ; 
                RECT 0.99 0.38 1.22 0.455 ; 
                RECT 0.99 0.595 1.22 0.67 ; 
                RECT 0.99 2.05 1.22 2.125 ; 
                RECT 0.99 2.265 1.22 2.34 ; 
        END 
    END Z 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 3.22 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 3.22 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 3.22 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 3.22 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 3.22 0.085 ; 
            RECT 0 2.635 3.22 2.805 ; 
            RECT 0.195 0.28 0.365 0.625 ; 
            RECT 0.195 1.19 0.365 1.275 ; 
            RECT 0.195 1.275 1.43 1.445 ; 
            RECT 0.195 1.445 0.365 2.44 ; 
            RECT 0.625 0.085 0.795 0.61 ; 
            RECT 0.625 2.11 0.795 2.635 ; 
            RECT 1.26 1.445 1.43 1.66 ; 
            RECT 1.26 1.66 2.02 1.83 ; 
            RECT 2.485 0.085 2.655 0.61 ; 
            RECT 2.485 2.11 2.655 2.635 ; 
        LAYER met1 ;
            RECT 0.165 0.395 0.395 0.685 ; 
            RECT 0.165 1.13 0.395 1.42 ; 
            RECT 0.21 0.685 0.35 1.13 ; 
    END 
END cf__einvp_2 
MACRO cf__einvn_2
    CLASS CORE  ;
    FOREIGN cf__einvn_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.22 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.66 1.015 ; 
                RECT 0.49 1.015 0.66 1.02 ; 
                RECT 1.76 0.845 2.09 1.015 ; 
                RECT 1.76 1.015 1.93 1.02 ; 
            LAYER met1 ;
                RECT 0.46 0.79 0.69 0.865 ; 
                RECT 0.46 0.865 1.96 1.005 ; 
                RECT 0.46 1.005 0.69 1.08 ; 
                RECT 1.73 0.79 1.96 0.865 ; 
                RECT 1.73 1.005 1.96 1.08 ; 
        END 
    END A 
    PIN TE_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.83 1.66 2.52 1.83 ; 
        END 
    END TE_B 
    PIN Z 
        DIRECTION OUTPUT TRISTATE ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.595 2.11 1.295 2.28 ; 
                RECT 0.815 0.44 1.295 0.61 ; 
                RECT 1.125 0.28 1.295 0.44 ; 
                RECT 1.125 2.28 1.295 2.44 ; 
            LAYER met1 ;
                RECT 0.18 0.455 1.015 0.595 ; 
                RECT 0.18 0.595 0.32 2.125 ; 
                RECT 0.18 2.125 0.795 2.265 ; 
                RECT 0.565 2.05 0.795 2.125 ; 
                RECT 0.565 2.265 0.795 2.34 ; 
                RECT 0.785 0.38 1.015 0.455 ; 
                RECT 0.785 0.595 1.015 0.67 ; 
        END 
    END Z 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 3.22 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 3.22 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 3.22 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 3.22 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 3.22 0.085 ; 
            RECT 0 2.635 3.22 2.805 ; 
            RECT 0.195 0.085 0.365 0.61 ; 
            RECT 0.195 2.11 0.365 2.635 ; 
            RECT 0.83 0.845 1.59 1.015 ; 
            RECT 1.42 1.015 1.59 1.19 ; 
            RECT 1.42 1.19 2.89 1.36 ; 
            RECT 2.055 0.085 2.225 0.61 ; 
            RECT 2.055 2.11 2.225 2.635 ; 
            RECT 2.485 0.28 2.655 0.595 ; 
            RECT 2.485 0.595 2.89 0.765 ; 
            RECT 2.485 2.11 2.89 2.28 ; 
            RECT 2.485 2.28 2.655 2.44 ; 
            RECT 2.72 0.765 2.89 1.19 ; 
            RECT 2.72 1.36 2.89 2.11 ; 
    END 
END cf__einvn_2 
MACRO cf__ebufn_2
    CLASS CORE  ;
    FOREIGN cf__ebufn_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.14 BY 2.72 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.76 1.66 1.09 1.83 ; 
        END 
    END A 
    PIN TE_B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.33 0.845 0.85 1.015 ; 
                RECT 1.36 1.53 2.42 1.66 ; 
                RECT 1.36 1.66 3.01 1.7 ; 
                RECT 2.25 1.7 3.01 1.83 ; 
            LAYER met1 ;
                RECT 0.65 0.785 0.88 0.86 ; 
                RECT 0.65 0.86 1.515 1 ; 
                RECT 0.65 1 0.88 1.075 ; 
                RECT 1.33 1.47 1.56 1.76 ; 
                RECT 1.375 1 1.515 1.47 ; 
        END 
    END TE_B 
    PIN Z 
        DIRECTION OUTPUT TRISTATE ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.545 0.28 2.715 0.44 ; 
                RECT 2.545 0.44 3.025 0.61 ; 
                RECT 2.545 2.11 3.23 2.28 ; 
                RECT 2.545 2.28 2.715 2.44 ; 
            LAYER met1 ;
                RECT 2.825 0.38 3.055 0.455 ; 
                RECT 2.825 0.455 3.66 0.595 ; 
                RECT 2.825 0.595 3.055 0.67 ; 
                RECT 3.03 2.05 3.26 2.125 ; 
                RECT 3.03 2.125 3.66 2.265 ; 
                RECT 3.03 2.265 3.26 2.34 ; 
                RECT 3.52 0.595 3.66 2.125 ; 
        END 
    END Z 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 -0.24 4.14 0.24 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0 0 4.14 0.655 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT 0 1.305 4.14 2.72 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.48 4.14 2.96 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0 -0.085 4.14 0.085 ; 
            RECT 0 2.635 4.14 2.805 ; 
            RECT 0.195 0.28 0.365 0.625 ; 
            RECT 0.195 1.19 2.42 1.36 ; 
            RECT 0.195 1.36 0.365 2.44 ; 
            RECT 0.625 0.085 0.795 0.61 ; 
            RECT 0.625 2.11 0.795 2.635 ; 
            RECT 1.055 0.28 1.225 0.845 ; 
            RECT 1.055 0.845 2.08 1.015 ; 
            RECT 1.055 2.04 1.445 2.21 ; 
            RECT 1.055 2.21 1.225 2.44 ; 
            RECT 1.615 0.085 1.785 0.61 ; 
            RECT 1.615 2.11 1.785 2.635 ; 
            RECT 1.91 1.015 2.08 1.02 ; 
            RECT 2.25 0.845 3.01 1.015 ; 
            RECT 2.25 1.015 2.42 1.19 ; 
            RECT 3.18 0.845 3.51 1.015 ; 
            RECT 3.18 1.015 3.35 1.03 ; 
            RECT 3.475 0.085 3.645 0.61 ; 
            RECT 3.475 2.11 3.645 2.635 ; 
        LAYER met1 ;
            RECT 0.165 0.395 0.395 0.685 ; 
            RECT 0.165 1.13 0.395 1.42 ; 
            RECT 0.21 0.685 0.35 1.13 ; 
            RECT 1.245 1.98 1.475 2.055 ; 
            RECT 1.245 2.055 2.14 2.195 ; 
            RECT 1.245 2.195 1.475 2.27 ; 
            RECT 1.88 0.79 2.11 0.875 ; 
            RECT 1.88 0.875 3.38 1.015 ; 
            RECT 1.88 1.015 2.14 1.08 ; 
            RECT 2 1.08 2.14 2.055 ; 
            RECT 3.15 0.8 3.38 0.875 ; 
            RECT 3.15 1.015 3.38 1.09 ; 
    END 
END cf__ebufn_2 
END LIBRARY 

