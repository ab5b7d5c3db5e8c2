VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_mux2_2_ll
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_mux2_2_ll 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 6.900 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 6.900 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 6.900 5.060 ;
    END
  END PC2
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.955 ;
    END
  END A0
  PIN A0B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 2.125 4.455 2.635 ;
    END
  END A0B
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.785 3.075 2.295 ;
    END
  END A1
  PIN A1B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.445 5.835 1.955 ;
    END
  END A1B
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.125 1.695 2.635 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.615 1.615 ;
    END
  END SB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.425 4.915 0.935 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.425 2.155 0.935 ;
    END
  END YB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 6.900 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.000 5.355 6.900 5.525 ;
        RECT 0.605 0.385 0.775 1.055 ;
        RECT 1.985 0.385 2.155 1.055 ;
        RECT 3.365 0.385 3.535 1.055 ;
        RECT 4.745 0.385 4.915 1.055 ;
        RECT 6.125 0.385 6.295 1.055 ;
        RECT 1.985 2.955 2.155 3.625 ;
        RECT 2.905 2.955 3.075 3.625 ;
        RECT 3.825 2.955 3.995 3.625 ;
        RECT 1.445 1.445 1.775 1.615 ;
        RECT 1.525 1.785 1.695 1.955 ;
        RECT 1.525 1.445 1.695 1.955 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 1.525 1.445 2.155 1.615 ;
        RECT 2.445 1.445 2.615 1.615 ;
        RECT 2.905 1.445 3.075 1.615 ;
        RECT 2.445 1.445 3.075 1.615 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 2.905 1.445 3.535 1.615 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.365 1.445 3.995 1.615 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 3.825 1.445 4.455 1.615 ;
        RECT 4.205 1.445 4.535 1.615 ;
        RECT 2.825 1.785 3.155 1.955 ;
        RECT 2.905 2.125 3.075 2.295 ;
        RECT 2.905 3.825 3.075 3.995 ;
        RECT 2.905 3.485 3.075 3.995 ;
        RECT 2.905 4.165 3.075 4.335 ;
        RECT 2.905 3.825 3.075 4.335 ;
        RECT 0.605 0.085 0.775 0.255 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 3.365 0.085 3.535 0.255 ;
        RECT 3.365 0.085 3.535 0.595 ;
        RECT 6.125 0.085 6.295 0.255 ;
        RECT 6.125 0.085 6.295 0.595 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 4.745 0.765 4.915 1.275 ;
        RECT 4.745 1.445 4.915 1.615 ;
        RECT 4.745 1.105 4.915 1.615 ;
        RECT 4.745 1.785 4.915 1.955 ;
        RECT 4.745 1.445 4.915 1.955 ;
        RECT 4.285 1.785 4.455 1.955 ;
        RECT 4.285 1.785 4.915 1.955 ;
        RECT 3.825 1.785 3.995 1.955 ;
        RECT 3.825 1.785 4.455 1.955 ;
        RECT 3.825 2.125 3.995 2.295 ;
        RECT 3.825 1.785 3.995 2.295 ;
        RECT 3.825 2.465 3.995 2.635 ;
        RECT 3.825 2.125 3.995 2.635 ;
        RECT 3.825 2.465 3.995 2.975 ;
        RECT 3.365 2.465 3.535 2.635 ;
        RECT 3.365 2.465 3.995 2.635 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 2.905 2.465 3.535 2.635 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 2.445 2.465 3.075 2.635 ;
        RECT 2.365 2.465 2.695 2.635 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 0.765 2.155 1.275 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.525 1.105 2.155 1.275 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 1.065 1.105 1.695 1.275 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 1.065 1.785 1.235 1.955 ;
        RECT 1.065 1.445 1.235 1.955 ;
        RECT 1.065 2.125 1.235 2.295 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 1.065 2.125 1.235 2.635 ;
        RECT 1.065 2.805 1.235 2.975 ;
        RECT 1.065 2.465 1.235 2.975 ;
        RECT 1.525 2.805 1.695 2.975 ;
        RECT 1.065 2.805 1.695 2.975 ;
        RECT 1.525 2.805 2.155 2.975 ;
        RECT 1.985 3.825 2.155 3.995 ;
        RECT 1.985 3.485 2.155 3.995 ;
        RECT 2.445 3.825 2.615 3.995 ;
        RECT 1.985 3.825 2.615 3.995 ;
        RECT 2.445 4.165 2.615 4.335 ;
        RECT 2.445 3.825 2.615 4.335 ;
        RECT 2.445 4.505 2.615 4.675 ;
        RECT 2.445 4.165 2.615 4.675 ;
        RECT 2.905 4.505 3.075 4.675 ;
        RECT 2.445 4.505 3.075 4.675 ;
        RECT 3.365 4.505 3.535 4.675 ;
        RECT 2.905 4.505 3.535 4.675 ;
        RECT 3.365 4.165 3.535 4.335 ;
        RECT 3.365 4.165 3.535 4.675 ;
        RECT 3.285 4.165 3.615 4.335 ;
        RECT 0.525 1.445 0.855 1.615 ;
        RECT 0.605 1.785 0.775 1.955 ;
        RECT 4.205 2.125 4.535 2.295 ;
        RECT 4.285 2.465 4.455 2.635 ;
        RECT 5.585 1.445 5.915 1.615 ;
        RECT 5.665 1.785 5.835 1.955 ;
        RECT 1.445 2.125 1.775 2.295 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.445 3.145 1.775 3.315 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 1.525 3.145 1.695 3.655 ;
        RECT 1.525 3.825 1.695 3.995 ;
        RECT 1.525 3.485 1.695 3.995 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 1.525 3.825 1.695 4.335 ;
        RECT 1.985 4.165 2.155 4.335 ;
        RECT 1.525 4.165 2.155 4.335 ;
        RECT 1.985 4.505 2.155 4.675 ;
        RECT 1.985 4.165 2.155 4.675 ;
        RECT 1.985 4.845 2.155 5.015 ;
        RECT 1.985 4.505 2.155 5.015 ;
        RECT 2.445 4.845 2.615 5.015 ;
        RECT 1.985 4.845 2.615 5.015 ;
        RECT 2.905 4.845 3.075 5.015 ;
        RECT 2.445 4.845 3.075 5.015 ;
        RECT 3.365 4.845 3.535 5.015 ;
        RECT 2.905 4.845 3.535 5.015 ;
        RECT 3.825 4.845 3.995 5.015 ;
        RECT 3.365 4.845 3.995 5.015 ;
        RECT 3.825 4.505 3.995 4.675 ;
        RECT 3.825 4.505 3.995 5.015 ;
        RECT 3.825 4.165 3.995 4.335 ;
        RECT 3.825 4.165 3.995 4.675 ;
        RECT 3.825 3.825 3.995 3.995 ;
        RECT 3.825 3.825 3.995 4.335 ;
        RECT 4.285 3.825 4.455 3.995 ;
        RECT 3.825 3.825 4.455 3.995 ;
        RECT 4.285 3.485 4.455 3.655 ;
        RECT 4.285 3.485 4.455 3.995 ;
        RECT 4.285 3.145 4.455 3.315 ;
        RECT 4.285 3.145 4.455 3.655 ;
        RECT 4.285 2.805 4.455 2.975 ;
        RECT 4.285 2.805 4.455 3.315 ;
        RECT 4.745 2.805 4.915 2.975 ;
        RECT 4.285 2.805 4.915 2.975 ;
        RECT 4.745 2.465 4.915 2.635 ;
        RECT 4.745 2.465 4.915 2.975 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 4.745 2.125 4.915 2.635 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 4.745 2.125 5.375 2.295 ;
        RECT 5.125 2.125 5.455 2.295 ;
  END
END iecrl_mux2_2_ll

END LIBRARY
