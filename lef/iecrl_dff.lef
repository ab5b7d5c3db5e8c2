VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_dff
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_dff 0.000 0.000 ;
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
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.155 1.955 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.145 0.315 3.655 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.425 3.535 0.935 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.425 5.375 0.935 ;
    END
  END QB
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
        RECT 0.605 0.385 0.775 1.055 ;
        RECT 1.525 0.385 1.695 1.055 ;
        RECT 2.445 0.385 2.615 1.055 ;
        RECT 0.605 2.915 0.775 3.245 ;
        RECT 1.525 2.915 1.695 3.245 ;
        RECT 2.445 2.915 2.615 3.245 ;
        RECT 3.365 0.385 3.535 1.055 ;
        RECT 4.285 0.385 4.455 1.055 ;
        RECT 5.205 0.385 5.375 1.055 ;
        RECT 3.365 2.915 3.535 3.245 ;
        RECT 4.285 2.915 4.455 3.245 ;
        RECT 5.205 2.915 5.375 3.245 ;
        RECT 4.285 3.485 4.455 3.655 ;
        RECT 4.285 3.145 4.455 3.655 ;
        RECT 4.285 3.825 4.455 3.995 ;
        RECT 4.285 3.485 4.455 3.995 ;
        RECT 4.285 4.165 4.455 4.335 ;
        RECT 4.285 3.825 4.455 4.335 ;
        RECT 4.285 4.505 4.455 4.675 ;
        RECT 4.285 4.165 4.455 4.675 ;
        RECT 4.285 4.845 4.455 5.015 ;
        RECT 4.285 4.505 4.455 5.015 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 1.525 3.145 1.695 3.655 ;
        RECT 1.525 3.825 1.695 3.995 ;
        RECT 1.525 3.485 1.695 3.995 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 1.525 3.825 1.695 4.335 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.445 1.445 2.615 1.615 ;
        RECT 2.445 1.105 2.615 1.615 ;
        RECT 2.445 1.785 2.615 1.955 ;
        RECT 2.445 1.445 2.615 1.955 ;
        RECT 2.445 2.125 2.615 2.295 ;
        RECT 2.445 1.785 2.615 2.295 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 2.445 2.125 2.615 2.635 ;
        RECT 2.445 2.465 2.615 2.975 ;
        RECT 1.985 2.125 2.155 2.295 ;
        RECT 1.985 2.125 2.615 2.295 ;
        RECT 1.525 2.125 1.695 2.295 ;
        RECT 1.525 2.125 2.155 2.295 ;
        RECT 1.065 2.125 1.235 2.295 ;
        RECT 1.065 2.125 1.695 2.295 ;
        RECT 0.985 2.125 1.315 2.295 ;
        RECT 2.905 1.445 3.075 1.615 ;
        RECT 2.445 1.445 3.075 1.615 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 2.905 1.445 3.535 1.615 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.365 1.445 3.995 1.615 ;
        RECT 3.745 1.445 4.075 1.615 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 3.365 0.765 3.535 1.275 ;
        RECT 2.905 1.105 3.075 1.275 ;
        RECT 2.905 1.105 3.535 1.275 ;
        RECT 2.825 1.105 3.155 1.275 ;
        RECT 2.825 1.785 3.155 1.955 ;
        RECT 2.905 2.125 3.075 2.295 ;
        RECT 2.905 1.785 3.075 2.295 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 2.905 2.125 3.075 2.635 ;
        RECT 2.905 2.805 3.075 2.975 ;
        RECT 2.905 2.465 3.075 2.975 ;
        RECT 2.905 2.805 3.535 2.975 ;
        RECT 3.365 2.125 3.535 2.295 ;
        RECT 2.905 2.125 3.535 2.295 ;
        RECT 3.825 2.125 3.995 2.295 ;
        RECT 3.365 2.125 3.995 2.295 ;
        RECT 4.285 2.125 4.455 2.295 ;
        RECT 3.825 2.125 4.455 2.295 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 4.285 2.125 4.915 2.295 ;
        RECT 4.665 2.125 4.995 2.295 ;
        RECT 1.525 0.085 1.695 0.255 ;
        RECT 1.525 0.085 1.695 0.595 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.695 0.935 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 1.065 0.765 1.235 1.275 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 0.605 1.445 1.235 1.615 ;
        RECT 0.605 1.785 0.775 1.955 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.605 2.125 0.775 2.295 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.605 2.465 0.775 2.635 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 0.605 2.465 1.235 2.635 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.065 2.465 1.695 2.635 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.525 2.465 2.155 2.635 ;
        RECT 1.985 2.805 2.155 2.975 ;
        RECT 1.985 2.465 2.155 2.975 ;
        RECT 1.985 3.145 2.155 3.315 ;
        RECT 1.985 2.805 2.155 3.315 ;
        RECT 1.985 3.485 2.155 3.655 ;
        RECT 1.985 3.145 2.155 3.655 ;
        RECT 2.445 3.485 2.615 3.655 ;
        RECT 1.985 3.485 2.615 3.655 ;
        RECT 2.905 3.485 3.075 3.655 ;
        RECT 2.445 3.485 3.075 3.655 ;
        RECT 3.365 3.485 3.535 3.655 ;
        RECT 2.905 3.485 3.535 3.655 ;
        RECT 3.825 3.485 3.995 3.655 ;
        RECT 3.365 3.485 3.995 3.655 ;
        RECT 3.825 3.145 3.995 3.315 ;
        RECT 3.825 3.145 3.995 3.655 ;
        RECT 3.825 2.805 3.995 2.975 ;
        RECT 3.825 2.805 3.995 3.315 ;
        RECT 3.825 2.465 3.995 2.635 ;
        RECT 3.825 2.465 3.995 2.975 ;
        RECT 4.285 2.465 4.455 2.635 ;
        RECT 3.825 2.465 4.455 2.635 ;
        RECT 4.745 2.465 4.915 2.635 ;
        RECT 4.285 2.465 4.915 2.635 ;
        RECT 5.205 2.465 5.375 2.635 ;
        RECT 4.745 2.465 5.375 2.635 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 5.205 2.125 5.375 2.635 ;
        RECT 5.205 1.785 5.375 1.955 ;
        RECT 5.205 1.785 5.375 2.295 ;
        RECT 4.745 1.785 4.915 1.955 ;
        RECT 4.745 1.785 5.375 1.955 ;
        RECT 4.285 1.785 4.455 1.955 ;
        RECT 4.285 1.785 4.915 1.955 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 4.285 1.445 4.455 1.955 ;
        RECT 4.285 1.105 4.455 1.275 ;
        RECT 4.285 1.105 4.455 1.615 ;
        RECT 4.285 0.765 4.455 1.275 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 0.145 1.105 0.315 1.275 ;
        RECT 0.145 1.105 0.775 1.275 ;
        RECT 0.145 1.445 0.315 1.615 ;
        RECT 0.145 1.105 0.315 1.615 ;
        RECT 0.145 1.785 0.315 1.955 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 2.125 0.315 2.295 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 2.465 0.315 2.635 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.805 0.315 2.975 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.775 2.975 ;
        RECT 0.605 3.485 0.775 3.655 ;
        RECT 0.605 3.145 0.775 3.655 ;
        RECT 1.065 3.485 1.235 3.655 ;
        RECT 0.605 3.485 1.235 3.655 ;
        RECT 1.065 3.825 1.235 3.995 ;
        RECT 1.065 3.485 1.235 3.995 ;
        RECT 0.985 3.825 1.315 3.995 ;
        RECT 5.205 1.105 5.375 1.275 ;
        RECT 5.205 0.765 5.375 1.275 ;
        RECT 5.205 1.445 5.375 1.615 ;
        RECT 5.205 1.105 5.375 1.615 ;
        RECT 5.665 1.445 5.835 1.615 ;
        RECT 5.205 1.445 5.835 1.615 ;
        RECT 5.665 1.785 5.835 1.955 ;
        RECT 5.665 1.445 5.835 1.955 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 5.665 1.785 5.835 2.295 ;
        RECT 5.665 2.465 5.835 2.635 ;
        RECT 5.665 2.125 5.835 2.635 ;
        RECT 5.665 2.805 5.835 2.975 ;
        RECT 5.665 2.465 5.835 2.975 ;
        RECT 5.205 2.805 5.835 2.975 ;
        RECT 4.745 3.145 4.915 3.315 ;
        RECT 4.745 3.145 5.375 3.315 ;
        RECT 4.745 3.485 4.915 3.655 ;
        RECT 4.745 3.145 4.915 3.655 ;
        RECT 4.745 3.825 4.915 3.995 ;
        RECT 4.745 3.485 4.915 3.995 ;
        RECT 4.665 3.825 4.995 3.995 ;
        RECT 1.905 1.445 2.235 1.615 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 0.525 4.505 0.855 4.675 ;
        RECT 0.145 4.505 0.315 4.675 ;
        RECT 0.145 4.505 0.775 4.675 ;
        RECT 0.145 4.165 0.315 4.335 ;
        RECT 0.145 4.165 0.315 4.675 ;
        RECT 0.145 3.825 0.315 3.995 ;
        RECT 0.145 3.825 0.315 4.335 ;
        RECT 0.145 3.485 0.315 3.995 ;
        RECT 0.145 3.145 0.315 3.315 ;
        RECT 0.145 3.485 0.315 3.655 ;
  END
END iecrl_dff

END LIBRARY
