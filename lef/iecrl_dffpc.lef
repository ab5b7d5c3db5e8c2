VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_dffpc
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_dffpc 0.000 0.000 ;
  SIZE 10.120 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 10.120 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 10.120 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 10.120 5.060 ;
    END
  END PC2
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.805 3.075 3.315 ;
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
        RECT 7.045 0.425 7.215 0.935 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 1.445 7.675 1.955 ;
    END
  END QB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 10.120 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 5.355 10.120 5.525 ;
        RECT 0.605 0.345 0.775 0.675 ;
        RECT 1.525 0.345 1.695 0.675 ;
        RECT 2.445 0.345 2.615 0.675 ;
        RECT 0.605 2.955 0.775 3.625 ;
        RECT 1.525 2.955 1.695 3.625 ;
        RECT 2.445 2.955 2.615 3.625 ;
        RECT 4.285 0.345 4.455 0.675 ;
        RECT 5.205 0.345 5.375 0.675 ;
        RECT 3.365 1.850 3.535 2.180 ;
        RECT 4.285 1.850 4.455 2.180 ;
        RECT 3.365 2.955 3.535 3.625 ;
        RECT 4.285 2.955 4.455 3.625 ;
        RECT 5.205 2.955 5.375 3.625 ;
        RECT 6.125 0.345 6.295 0.675 ;
        RECT 7.045 0.345 7.215 0.675 ;
        RECT 7.965 0.345 8.135 0.675 ;
        RECT 7.505 1.850 7.675 2.180 ;
        RECT 8.425 1.850 8.595 2.180 ;
        RECT 9.345 1.850 9.515 2.180 ;
        RECT 7.045 2.955 7.215 3.625 ;
        RECT 7.965 2.955 8.135 3.625 ;
        RECT 8.885 2.955 9.055 3.625 ;
        RECT 4.285 3.825 4.455 3.995 ;
        RECT 4.285 3.485 4.455 3.995 ;
        RECT 4.285 4.165 4.455 4.335 ;
        RECT 4.285 3.825 4.455 4.335 ;
        RECT 4.285 4.505 4.455 4.675 ;
        RECT 4.285 4.165 4.455 4.675 ;
        RECT 4.285 4.845 4.455 5.015 ;
        RECT 4.285 4.505 4.455 5.015 ;
        RECT 1.525 3.825 1.695 3.995 ;
        RECT 1.525 3.485 1.695 3.995 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 1.525 3.825 1.695 4.335 ;
        RECT 1.985 2.805 2.155 2.975 ;
        RECT 1.525 2.805 2.155 2.975 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.155 2.975 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 1.985 2.465 2.615 2.635 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 2.445 2.465 3.075 2.635 ;
        RECT 3.365 2.465 3.535 2.635 ;
        RECT 2.905 2.465 3.535 2.635 ;
        RECT 3.825 2.465 3.995 2.635 ;
        RECT 3.365 2.465 3.995 2.635 ;
        RECT 4.285 2.465 4.455 2.635 ;
        RECT 3.825 2.465 4.455 2.635 ;
        RECT 4.745 2.465 4.915 2.635 ;
        RECT 4.285 2.465 4.915 2.635 ;
        RECT 5.205 2.465 5.375 2.635 ;
        RECT 4.745 2.465 5.375 2.635 ;
        RECT 5.665 2.465 5.835 2.635 ;
        RECT 5.205 2.465 5.835 2.635 ;
        RECT 6.125 2.465 6.295 2.635 ;
        RECT 5.665 2.465 6.295 2.635 ;
        RECT 6.585 2.465 6.755 2.635 ;
        RECT 6.125 2.465 6.755 2.635 ;
        RECT 7.045 2.465 7.215 2.635 ;
        RECT 6.585 2.465 7.215 2.635 ;
        RECT 7.505 2.465 7.675 2.635 ;
        RECT 7.045 2.465 7.675 2.635 ;
        RECT 7.505 2.805 7.675 2.975 ;
        RECT 7.505 2.465 7.675 2.975 ;
        RECT 7.505 2.805 8.135 2.975 ;
        RECT 7.045 0.765 7.215 0.935 ;
        RECT 7.045 1.105 7.215 1.275 ;
        RECT 7.045 0.765 7.215 1.275 ;
        RECT 7.505 1.105 7.675 1.275 ;
        RECT 7.045 1.105 7.675 1.275 ;
        RECT 7.965 1.105 8.135 1.275 ;
        RECT 7.505 1.105 8.135 1.275 ;
        RECT 7.885 1.105 8.215 1.275 ;
        RECT 7.965 1.445 8.135 1.615 ;
        RECT 7.965 1.105 8.135 1.615 ;
        RECT 7.965 1.785 8.135 1.955 ;
        RECT 7.965 1.445 8.135 1.955 ;
        RECT 7.965 2.125 8.135 2.295 ;
        RECT 7.965 1.785 8.135 2.295 ;
        RECT 7.965 2.465 8.135 2.635 ;
        RECT 7.965 2.125 8.135 2.635 ;
        RECT 8.425 2.465 8.595 2.635 ;
        RECT 7.965 2.465 8.595 2.635 ;
        RECT 8.345 2.465 8.675 2.635 ;
        RECT 8.425 2.805 8.595 2.975 ;
        RECT 8.425 2.465 8.595 2.975 ;
        RECT 8.425 3.145 8.595 3.315 ;
        RECT 8.425 2.805 8.595 3.315 ;
        RECT 8.425 3.485 8.595 3.655 ;
        RECT 8.425 3.145 8.595 3.655 ;
        RECT 8.425 3.825 8.595 3.995 ;
        RECT 8.425 3.485 8.595 3.995 ;
        RECT 7.965 3.825 8.135 3.995 ;
        RECT 7.965 3.825 8.595 3.995 ;
        RECT 7.505 3.825 7.675 3.995 ;
        RECT 7.505 3.825 8.135 3.995 ;
        RECT 7.045 3.825 7.215 3.995 ;
        RECT 7.045 3.825 7.675 3.995 ;
        RECT 7.045 3.485 7.215 3.995 ;
        RECT 5.205 0.765 5.375 0.935 ;
        RECT 5.205 0.425 5.375 0.935 ;
        RECT 5.205 1.105 5.375 1.275 ;
        RECT 5.205 0.765 5.375 1.275 ;
        RECT 5.205 1.445 5.375 1.615 ;
        RECT 5.205 1.105 5.375 1.615 ;
        RECT 5.205 1.785 5.375 1.955 ;
        RECT 5.205 1.445 5.375 1.955 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 5.205 1.785 5.375 2.295 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 5.205 2.125 5.835 2.295 ;
        RECT 5.585 2.125 5.915 2.295 ;
        RECT 5.585 2.805 5.915 2.975 ;
        RECT 5.205 2.805 5.835 2.975 ;
        RECT 4.745 3.485 4.915 3.655 ;
        RECT 4.745 3.485 5.375 3.655 ;
        RECT 4.745 3.825 4.915 3.995 ;
        RECT 4.745 3.485 4.915 3.995 ;
        RECT 4.745 4.165 4.915 4.335 ;
        RECT 4.745 3.825 4.915 4.335 ;
        RECT 4.665 4.165 4.995 4.335 ;
        RECT 5.205 4.165 5.375 4.335 ;
        RECT 4.745 4.165 5.375 4.335 ;
        RECT 5.665 4.165 5.835 4.335 ;
        RECT 5.205 4.165 5.835 4.335 ;
        RECT 6.125 4.165 6.295 4.335 ;
        RECT 5.665 4.165 6.295 4.335 ;
        RECT 6.585 4.165 6.755 4.335 ;
        RECT 6.125 4.165 6.755 4.335 ;
        RECT 7.045 4.165 7.215 4.335 ;
        RECT 6.585 4.165 7.215 4.335 ;
        RECT 7.505 4.165 7.675 4.335 ;
        RECT 7.045 4.165 7.675 4.335 ;
        RECT 7.965 4.165 8.135 4.335 ;
        RECT 7.505 4.165 8.135 4.335 ;
        RECT 8.425 4.165 8.595 4.335 ;
        RECT 7.965 4.165 8.595 4.335 ;
        RECT 8.885 4.165 9.055 4.335 ;
        RECT 8.425 4.165 9.055 4.335 ;
        RECT 8.885 3.825 9.055 3.995 ;
        RECT 8.885 3.825 9.055 4.335 ;
        RECT 9.345 3.825 9.515 3.995 ;
        RECT 8.885 3.825 9.515 3.995 ;
        RECT 9.345 3.485 9.515 3.655 ;
        RECT 9.345 3.485 9.515 3.995 ;
        RECT 9.345 3.145 9.515 3.315 ;
        RECT 9.345 3.145 9.515 3.655 ;
        RECT 9.345 2.805 9.515 2.975 ;
        RECT 9.345 2.805 9.515 3.315 ;
        RECT 9.345 2.465 9.515 2.635 ;
        RECT 9.345 2.465 9.515 2.975 ;
        RECT 9.265 2.465 9.595 2.635 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 0.425 0.775 0.935 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.785 0.775 1.955 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.605 2.125 0.775 2.295 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.605 2.465 0.775 2.635 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 0.605 2.465 0.775 2.975 ;
        RECT 1.065 2.125 1.235 2.295 ;
        RECT 0.605 2.125 1.235 2.295 ;
        RECT 1.525 2.125 1.695 2.295 ;
        RECT 1.065 2.125 1.695 2.295 ;
        RECT 1.985 2.125 2.155 2.295 ;
        RECT 1.525 2.125 2.155 2.295 ;
        RECT 1.905 2.125 2.235 2.295 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 1.985 1.785 2.155 2.295 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 1.985 1.445 2.155 1.955 ;
        RECT 2.445 1.445 2.615 1.615 ;
        RECT 1.985 1.445 2.615 1.615 ;
        RECT 2.905 1.445 3.075 1.615 ;
        RECT 2.445 1.445 3.075 1.615 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 2.905 1.445 3.535 1.615 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.365 1.445 3.995 1.615 ;
        RECT 3.745 1.445 4.075 1.615 ;
        RECT 2.445 0.765 2.615 0.935 ;
        RECT 2.445 0.425 2.615 0.935 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.905 1.105 3.075 1.275 ;
        RECT 2.445 1.105 3.075 1.275 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 2.905 1.105 3.535 1.275 ;
        RECT 3.825 1.105 3.995 1.275 ;
        RECT 3.365 1.105 3.995 1.275 ;
        RECT 4.285 1.105 4.455 1.275 ;
        RECT 3.825 1.105 4.455 1.275 ;
        RECT 4.745 1.105 4.915 1.275 ;
        RECT 4.285 1.105 4.915 1.275 ;
        RECT 4.665 1.105 4.995 1.275 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.615 1.275 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.525 1.105 2.155 1.275 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 1.065 1.105 1.695 1.275 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 1.065 1.785 1.235 1.955 ;
        RECT 1.065 1.445 1.235 1.955 ;
        RECT 0.985 1.785 1.315 1.955 ;
        RECT 0.985 2.465 1.315 2.635 ;
        RECT 1.065 2.805 1.235 2.975 ;
        RECT 1.065 2.465 1.235 2.975 ;
        RECT 1.065 3.145 1.235 3.315 ;
        RECT 1.065 2.805 1.235 3.315 ;
        RECT 1.065 3.485 1.235 3.655 ;
        RECT 1.065 3.145 1.235 3.655 ;
        RECT 1.065 3.825 1.235 3.995 ;
        RECT 1.065 3.485 1.235 3.995 ;
        RECT 1.065 4.165 1.235 4.335 ;
        RECT 1.065 3.825 1.235 4.335 ;
        RECT 1.065 4.505 1.235 4.675 ;
        RECT 1.065 4.165 1.235 4.675 ;
        RECT 1.525 4.505 1.695 4.675 ;
        RECT 1.065 4.505 1.695 4.675 ;
        RECT 1.985 4.505 2.155 4.675 ;
        RECT 1.525 4.505 2.155 4.675 ;
        RECT 1.985 4.165 2.155 4.335 ;
        RECT 1.985 4.165 2.155 4.675 ;
        RECT 1.985 3.825 2.155 3.995 ;
        RECT 1.985 3.825 2.155 4.335 ;
        RECT 1.985 3.485 2.155 3.655 ;
        RECT 1.985 3.485 2.155 3.995 ;
        RECT 1.985 3.485 2.615 3.655 ;
        RECT 7.505 1.445 7.675 1.615 ;
        RECT 7.045 1.445 7.215 1.615 ;
        RECT 7.045 1.445 7.675 1.615 ;
        RECT 6.965 1.445 7.295 1.615 ;
        RECT 7.045 2.125 7.215 2.295 ;
        RECT 7.045 2.125 7.675 2.295 ;
        RECT 6.965 2.125 7.295 2.295 ;
        RECT 6.505 4.505 6.835 4.675 ;
        RECT 7.045 4.505 7.215 4.675 ;
        RECT 6.585 4.505 7.215 4.675 ;
        RECT 7.505 4.505 7.675 4.675 ;
        RECT 7.045 4.505 7.675 4.675 ;
        RECT 7.965 4.505 8.135 4.675 ;
        RECT 7.505 4.505 8.135 4.675 ;
        RECT 8.425 4.505 8.595 4.675 ;
        RECT 7.965 4.505 8.595 4.675 ;
        RECT 8.885 4.505 9.055 4.675 ;
        RECT 8.425 4.505 9.055 4.675 ;
        RECT 9.345 4.505 9.515 4.675 ;
        RECT 8.885 4.505 9.515 4.675 ;
        RECT 9.345 4.165 9.515 4.335 ;
        RECT 9.345 4.165 9.515 4.675 ;
        RECT 9.805 4.165 9.975 4.335 ;
        RECT 9.345 4.165 9.975 4.335 ;
        RECT 9.805 3.825 9.975 3.995 ;
        RECT 9.805 3.825 9.975 4.335 ;
        RECT 9.805 3.485 9.975 3.655 ;
        RECT 9.805 3.485 9.975 3.995 ;
        RECT 9.805 3.145 9.975 3.315 ;
        RECT 9.805 3.145 9.975 3.655 ;
        RECT 9.805 2.805 9.975 2.975 ;
        RECT 9.805 2.805 9.975 3.315 ;
        RECT 9.805 2.465 9.975 2.635 ;
        RECT 9.805 2.465 9.975 2.975 ;
        RECT 9.805 2.125 9.975 2.295 ;
        RECT 9.805 2.125 9.975 2.635 ;
        RECT 9.345 2.125 9.975 2.295 ;
        RECT 8.885 2.125 9.055 2.295 ;
        RECT 8.885 2.125 9.515 2.295 ;
        RECT 8.885 2.465 9.055 2.635 ;
        RECT 8.885 2.125 9.055 2.635 ;
        RECT 8.885 2.465 9.055 2.975 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 4.285 2.125 4.915 2.295 ;
        RECT 4.665 2.125 4.995 2.295 ;
        RECT 3.745 4.845 4.075 5.015 ;
        RECT 3.365 4.845 3.535 5.015 ;
        RECT 3.365 4.845 3.995 5.015 ;
        RECT 3.365 4.505 3.535 4.675 ;
        RECT 3.365 4.505 3.535 5.015 ;
        RECT 3.365 4.165 3.535 4.335 ;
        RECT 3.365 4.165 3.535 4.675 ;
        RECT 3.365 3.825 3.535 3.995 ;
        RECT 3.365 3.825 3.535 4.335 ;
        RECT 3.365 3.485 3.535 3.995 ;
        RECT 1.525 0.085 1.695 0.255 ;
        RECT 1.525 0.085 1.695 0.595 ;
        RECT 4.285 0.085 4.455 0.255 ;
        RECT 4.285 0.085 4.455 0.595 ;
        RECT 6.125 0.085 6.295 0.255 ;
        RECT 6.125 0.085 6.295 0.595 ;
        RECT 7.965 0.085 8.135 0.255 ;
        RECT 7.965 0.085 8.135 0.595 ;
        RECT 7.965 0.765 8.135 0.935 ;
        RECT 7.965 0.425 8.135 0.935 ;
        RECT 8.425 0.765 8.595 0.935 ;
        RECT 7.965 0.765 8.595 0.935 ;
        RECT 8.425 1.105 8.595 1.275 ;
        RECT 8.425 0.765 8.595 1.275 ;
        RECT 8.425 1.445 8.595 1.615 ;
        RECT 8.425 1.105 8.595 1.615 ;
        RECT 8.425 1.445 8.595 1.955 ;
        RECT 2.905 0.085 3.075 0.255 ;
        RECT 2.905 0.425 3.075 0.595 ;
        RECT 2.905 0.085 3.075 0.595 ;
        RECT 2.905 0.765 3.075 0.935 ;
        RECT 2.905 0.425 3.075 0.935 ;
        RECT 2.825 0.765 3.155 0.935 ;
        RECT 2.825 1.785 3.155 1.955 ;
        RECT 2.905 1.785 3.535 1.955 ;
        RECT 2.825 2.805 3.155 2.975 ;
        RECT 2.905 3.145 3.075 3.315 ;
        RECT 0.525 4.165 0.855 4.335 ;
        RECT 0.145 4.165 0.315 4.335 ;
        RECT 0.145 4.165 0.775 4.335 ;
        RECT 0.145 3.825 0.315 3.995 ;
        RECT 0.145 3.825 0.315 4.335 ;
        RECT 0.145 3.485 0.315 3.995 ;
        RECT 0.145 3.145 0.315 3.315 ;
        RECT 0.145 3.485 0.315 3.655 ;
  END
END iecrl_dffpc

END LIBRARY
