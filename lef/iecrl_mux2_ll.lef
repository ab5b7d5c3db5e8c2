VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_mux2_ll
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_mux2_ll 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 5.980 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 5.980 5.060 ;
    END
  END PC2
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 2.465 4.915 2.975 ;
    END
  END A0
  PIN A0B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.155 1.615 ;
    END
  END A0B
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.465 0.775 2.975 ;
    END
  END A1
  PIN A1B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.105 4.915 1.615 ;
    END
  END A1B
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.105 3.995 1.615 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.615 ;
    END
  END SB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.425 3.535 0.935 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.125 2.155 2.635 ;
    END
  END YB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 5.980 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.000 5.355 5.980 5.525 ;
        RECT 1.525 0.345 1.695 0.675 ;
        RECT 3.365 0.345 3.535 0.675 ;
        RECT 5.205 0.345 5.375 0.675 ;
        RECT 0.605 1.850 0.775 2.180 ;
        RECT 2.445 1.850 2.615 2.180 ;
        RECT 4.285 1.850 4.455 2.180 ;
        RECT 1.985 2.915 2.155 3.245 ;
        RECT 2.905 2.915 3.075 3.245 ;
        RECT 3.825 2.915 3.995 3.245 ;
        RECT 2.905 3.485 3.075 3.655 ;
        RECT 2.905 3.145 3.075 3.655 ;
        RECT 2.905 3.825 3.075 3.995 ;
        RECT 2.905 3.485 3.075 3.995 ;
        RECT 2.905 4.165 3.075 4.335 ;
        RECT 2.905 3.825 3.075 4.335 ;
        RECT 1.905 1.105 2.235 1.275 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 3.365 0.765 3.535 0.935 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 3.365 0.765 3.535 1.275 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 3.365 1.105 3.535 1.615 ;
        RECT 3.365 1.785 3.535 1.955 ;
        RECT 3.365 1.445 3.535 1.955 ;
        RECT 3.365 2.125 3.535 2.295 ;
        RECT 3.365 1.785 3.535 2.295 ;
        RECT 3.365 2.465 3.535 2.635 ;
        RECT 3.365 2.125 3.535 2.635 ;
        RECT 3.365 2.805 3.535 2.975 ;
        RECT 3.365 2.465 3.535 2.975 ;
        RECT 3.365 2.805 3.995 2.975 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 2.905 2.465 3.535 2.635 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 2.445 2.465 3.075 2.635 ;
        RECT 2.365 2.465 2.695 2.635 ;
        RECT 3.745 1.105 4.075 1.275 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.825 1.785 3.995 1.955 ;
        RECT 3.825 1.445 3.995 1.955 ;
        RECT 3.825 2.125 3.995 2.295 ;
        RECT 3.825 1.785 3.995 2.295 ;
        RECT 3.825 2.465 3.995 2.635 ;
        RECT 3.825 2.125 3.995 2.635 ;
        RECT 4.285 2.465 4.455 2.635 ;
        RECT 3.825 2.465 4.455 2.635 ;
        RECT 4.285 2.805 4.455 2.975 ;
        RECT 4.285 2.465 4.455 2.975 ;
        RECT 4.285 3.145 4.455 3.315 ;
        RECT 4.285 2.805 4.455 3.315 ;
        RECT 4.285 3.485 4.455 3.655 ;
        RECT 4.285 3.145 4.455 3.655 ;
        RECT 3.825 3.485 3.995 3.655 ;
        RECT 3.825 3.485 4.455 3.655 ;
        RECT 3.365 3.485 3.535 3.655 ;
        RECT 3.365 3.485 3.995 3.655 ;
        RECT 3.365 3.825 3.535 3.995 ;
        RECT 3.365 3.485 3.535 3.995 ;
        RECT 3.365 4.165 3.535 4.335 ;
        RECT 3.365 3.825 3.535 4.335 ;
        RECT 3.365 4.505 3.535 4.675 ;
        RECT 3.365 4.165 3.535 4.675 ;
        RECT 2.905 4.505 3.075 4.675 ;
        RECT 2.905 4.505 3.535 4.675 ;
        RECT 2.445 4.505 2.615 4.675 ;
        RECT 2.445 4.505 3.075 4.675 ;
        RECT 1.985 4.505 2.155 4.675 ;
        RECT 1.985 4.505 2.615 4.675 ;
        RECT 1.985 4.165 2.155 4.335 ;
        RECT 1.985 4.165 2.155 4.675 ;
        RECT 1.985 3.825 2.155 3.995 ;
        RECT 1.985 3.825 2.155 4.335 ;
        RECT 1.985 3.485 2.155 3.655 ;
        RECT 1.985 3.485 2.155 3.995 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 1.525 3.485 2.155 3.655 ;
        RECT 1.525 3.145 1.695 3.315 ;
        RECT 1.525 3.145 1.695 3.655 ;
        RECT 1.525 2.805 1.695 2.975 ;
        RECT 1.525 2.805 1.695 3.315 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.525 2.465 1.695 2.975 ;
        RECT 1.445 2.465 1.775 2.635 ;
        RECT 1.525 0.085 1.695 0.255 ;
        RECT 1.525 0.085 1.695 0.595 ;
        RECT 5.205 0.085 5.375 0.255 ;
        RECT 5.205 0.085 5.375 0.595 ;
        RECT 0.605 0.085 0.775 0.255 ;
        RECT 0.605 0.425 0.775 0.595 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 0.425 0.775 0.935 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 4.285 0.085 4.455 0.255 ;
        RECT 4.285 0.425 4.455 0.595 ;
        RECT 4.285 0.085 4.455 0.595 ;
        RECT 4.285 0.765 4.455 0.935 ;
        RECT 4.285 0.425 4.455 0.935 ;
        RECT 4.285 1.105 4.455 1.275 ;
        RECT 4.285 0.765 4.455 1.275 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 4.285 1.105 4.455 1.615 ;
        RECT 4.285 1.445 4.455 1.955 ;
        RECT 1.985 2.125 2.155 2.295 ;
        RECT 1.985 2.125 2.615 2.295 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.155 2.975 ;
        RECT 2.445 3.145 2.615 3.315 ;
        RECT 1.985 3.145 2.615 3.315 ;
        RECT 2.445 3.485 2.615 3.655 ;
        RECT 2.445 3.145 2.615 3.655 ;
        RECT 2.445 3.825 2.615 3.995 ;
        RECT 2.445 3.485 2.615 3.995 ;
        RECT 2.365 3.825 2.695 3.995 ;
        RECT 4.665 2.465 4.995 2.635 ;
        RECT 4.745 2.805 4.915 2.975 ;
        RECT 0.525 2.465 0.855 2.635 ;
        RECT 0.605 2.805 0.775 2.975 ;
        RECT 4.665 1.105 4.995 1.275 ;
        RECT 4.745 1.445 4.915 1.615 ;
        RECT 2.825 1.105 3.155 1.275 ;
        RECT 2.905 1.445 3.075 1.615 ;
  END
END iecrl_mux2_ll

END LIBRARY
