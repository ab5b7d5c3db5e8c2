VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_dffpc
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_dffpc 0.000 0.000 ;
  SIZE 10.580 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 10.580 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 10.580 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 10.580 5.060 ;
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
        RECT 1.065 1.445 1.235 1.955 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.425 9.055 0.935 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.045 0.425 7.215 0.935 ;
    END
  END QB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 10.580 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 5.355 10.580 5.525 ;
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
        RECT 6.125 0.385 6.295 1.055 ;
        RECT 7.045 0.385 7.215 1.055 ;
        RECT 7.965 0.385 8.135 1.055 ;
        RECT 8.885 0.385 9.055 1.055 ;
        RECT 9.805 0.385 9.975 1.055 ;
        RECT 7.045 2.915 7.215 3.245 ;
        RECT 7.965 2.915 8.135 3.245 ;
        RECT 8.885 2.915 9.055 3.245 ;
        RECT 1.905 1.445 2.235 1.615 ;
        RECT 1.985 1.785 2.155 1.955 ;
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
        RECT 2.445 2.125 2.615 2.295 ;
        RECT 1.985 2.125 2.615 2.295 ;
        RECT 2.445 1.785 2.615 1.955 ;
        RECT 2.445 1.785 2.615 2.295 ;
        RECT 2.905 1.785 3.075 1.955 ;
        RECT 2.445 1.785 3.075 1.955 ;
        RECT 3.365 1.785 3.535 1.955 ;
        RECT 2.905 1.785 3.535 1.955 ;
        RECT 3.825 1.785 3.995 1.955 ;
        RECT 3.365 1.785 3.995 1.955 ;
        RECT 4.285 1.785 4.455 1.955 ;
        RECT 3.825 1.785 4.455 1.955 ;
        RECT 4.745 1.785 4.915 1.955 ;
        RECT 4.285 1.785 4.915 1.955 ;
        RECT 4.665 1.785 4.995 1.955 ;
        RECT 2.445 1.105 2.615 1.275 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.445 1.445 2.615 1.615 ;
        RECT 2.445 1.105 2.615 1.615 ;
        RECT 2.905 1.445 3.075 1.615 ;
        RECT 2.445 1.445 3.075 1.615 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 2.905 1.445 3.535 1.615 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.365 1.445 3.995 1.615 ;
        RECT 3.745 1.445 4.075 1.615 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 3.825 1.445 4.455 1.615 ;
        RECT 4.745 1.445 4.915 1.615 ;
        RECT 4.285 1.445 4.915 1.615 ;
        RECT 5.205 1.445 5.375 1.615 ;
        RECT 4.745 1.445 5.375 1.615 ;
        RECT 5.205 1.785 5.375 1.955 ;
        RECT 5.205 1.445 5.375 1.955 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 5.205 1.785 5.375 2.295 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 4.745 2.125 5.375 2.295 ;
        RECT 4.285 2.125 4.455 2.295 ;
        RECT 4.285 2.125 4.915 2.295 ;
        RECT 3.825 2.125 3.995 2.295 ;
        RECT 3.825 2.125 4.455 2.295 ;
        RECT 3.365 2.125 3.535 2.295 ;
        RECT 3.365 2.125 3.995 2.295 ;
        RECT 2.905 2.125 3.075 2.295 ;
        RECT 2.905 2.125 3.535 2.295 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 2.905 2.125 3.075 2.635 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 2.445 2.465 3.075 2.635 ;
        RECT 2.445 2.465 2.615 2.975 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.615 2.635 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.525 2.465 2.155 2.635 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 1.065 2.465 1.695 2.635 ;
        RECT 0.985 2.465 1.315 2.635 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 1.525 3.145 1.695 3.655 ;
        RECT 1.525 3.825 1.695 3.995 ;
        RECT 1.525 3.485 1.695 3.995 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 1.525 3.825 1.695 4.335 ;
        RECT 1.985 3.485 2.155 3.655 ;
        RECT 1.525 3.485 2.155 3.655 ;
        RECT 2.445 3.485 2.615 3.655 ;
        RECT 1.985 3.485 2.615 3.655 ;
        RECT 2.905 3.485 3.075 3.655 ;
        RECT 2.445 3.485 3.075 3.655 ;
        RECT 3.365 3.485 3.535 3.655 ;
        RECT 2.905 3.485 3.535 3.655 ;
        RECT 3.825 3.485 3.995 3.655 ;
        RECT 3.365 3.485 3.995 3.655 ;
        RECT 4.285 3.485 4.455 3.655 ;
        RECT 3.825 3.485 4.455 3.655 ;
        RECT 4.745 3.485 4.915 3.655 ;
        RECT 4.285 3.485 4.915 3.655 ;
        RECT 5.205 3.485 5.375 3.655 ;
        RECT 4.745 3.485 5.375 3.655 ;
        RECT 5.665 3.485 5.835 3.655 ;
        RECT 5.205 3.485 5.835 3.655 ;
        RECT 6.125 3.485 6.295 3.655 ;
        RECT 5.665 3.485 6.295 3.655 ;
        RECT 6.585 3.485 6.755 3.655 ;
        RECT 6.125 3.485 6.755 3.655 ;
        RECT 7.045 3.485 7.215 3.655 ;
        RECT 6.585 3.485 7.215 3.655 ;
        RECT 7.505 3.485 7.675 3.655 ;
        RECT 7.045 3.485 7.675 3.655 ;
        RECT 7.505 3.145 7.675 3.315 ;
        RECT 7.505 3.145 7.675 3.655 ;
        RECT 7.505 3.145 8.135 3.315 ;
        RECT 4.745 2.805 4.915 2.975 ;
        RECT 4.285 2.805 4.915 2.975 ;
        RECT 4.745 2.465 4.915 2.635 ;
        RECT 4.745 2.465 4.915 2.975 ;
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
        RECT 7.965 2.465 8.135 2.635 ;
        RECT 7.505 2.465 8.135 2.635 ;
        RECT 8.425 2.465 8.595 2.635 ;
        RECT 7.965 2.465 8.595 2.635 ;
        RECT 8.425 2.805 8.595 2.975 ;
        RECT 8.425 2.465 8.595 2.975 ;
        RECT 8.425 3.145 8.595 3.315 ;
        RECT 8.425 2.805 8.595 3.315 ;
        RECT 8.425 3.485 8.595 3.655 ;
        RECT 8.425 3.145 8.595 3.655 ;
        RECT 8.425 3.825 8.595 3.995 ;
        RECT 8.425 3.485 8.595 3.995 ;
        RECT 8.425 4.165 8.595 4.335 ;
        RECT 8.425 3.825 8.595 4.335 ;
        RECT 8.425 4.505 8.595 4.675 ;
        RECT 8.425 4.165 8.595 4.675 ;
        RECT 8.425 4.845 8.595 5.015 ;
        RECT 8.425 4.505 8.595 5.015 ;
        RECT 8.885 1.105 9.055 1.275 ;
        RECT 8.885 0.765 9.055 1.275 ;
        RECT 8.885 1.445 9.055 1.615 ;
        RECT 8.885 1.105 9.055 1.615 ;
        RECT 8.885 1.785 9.055 1.955 ;
        RECT 8.885 1.445 9.055 1.955 ;
        RECT 8.885 2.125 9.055 2.295 ;
        RECT 8.885 1.785 9.055 2.295 ;
        RECT 8.885 2.465 9.055 2.635 ;
        RECT 8.885 2.125 9.055 2.635 ;
        RECT 8.885 2.465 9.055 2.975 ;
        RECT 8.425 1.445 8.595 1.615 ;
        RECT 8.425 1.445 9.055 1.615 ;
        RECT 7.965 1.445 8.135 1.615 ;
        RECT 7.965 1.445 8.595 1.615 ;
        RECT 7.505 1.445 7.675 1.615 ;
        RECT 7.505 1.445 8.135 1.615 ;
        RECT 7.425 1.445 7.755 1.615 ;
        RECT 7.045 1.105 7.215 1.275 ;
        RECT 7.045 0.765 7.215 1.275 ;
        RECT 7.045 1.445 7.215 1.615 ;
        RECT 7.045 1.105 7.215 1.615 ;
        RECT 7.045 1.785 7.215 1.955 ;
        RECT 7.045 1.445 7.215 1.955 ;
        RECT 7.505 1.785 7.675 1.955 ;
        RECT 7.045 1.785 7.675 1.955 ;
        RECT 7.965 1.785 8.135 1.955 ;
        RECT 7.505 1.785 8.135 1.955 ;
        RECT 8.425 1.785 8.595 1.955 ;
        RECT 7.965 1.785 8.595 1.955 ;
        RECT 8.345 1.785 8.675 1.955 ;
        RECT 7.045 2.125 7.215 2.295 ;
        RECT 7.045 1.785 7.215 2.295 ;
        RECT 6.585 2.125 6.755 2.295 ;
        RECT 6.585 2.125 7.215 2.295 ;
        RECT 6.505 2.125 6.835 2.295 ;
        RECT 6.505 2.805 6.835 2.975 ;
        RECT 6.585 2.805 7.215 2.975 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 3.365 0.765 3.535 1.275 ;
        RECT 2.905 1.105 3.075 1.275 ;
        RECT 2.905 1.105 3.535 1.275 ;
        RECT 2.825 1.105 3.155 1.275 ;
        RECT 2.825 2.805 3.155 2.975 ;
        RECT 2.905 2.805 3.535 2.975 ;
        RECT 3.365 2.465 3.535 2.635 ;
        RECT 3.365 2.465 3.535 2.975 ;
        RECT 3.825 2.465 3.995 2.635 ;
        RECT 3.365 2.465 3.995 2.635 ;
        RECT 4.285 2.465 4.455 2.635 ;
        RECT 3.825 2.465 4.455 2.635 ;
        RECT 4.205 2.465 4.535 2.635 ;
        RECT 5.205 1.105 5.375 1.275 ;
        RECT 5.205 0.765 5.375 1.275 ;
        RECT 5.665 1.105 5.835 1.275 ;
        RECT 5.205 1.105 5.835 1.275 ;
        RECT 5.665 1.445 5.835 1.615 ;
        RECT 5.665 1.105 5.835 1.615 ;
        RECT 5.665 1.785 5.835 1.955 ;
        RECT 5.665 1.445 5.835 1.955 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 5.665 1.785 5.835 2.295 ;
        RECT 5.585 2.125 5.915 2.295 ;
        RECT 5.585 2.805 5.915 2.975 ;
        RECT 5.205 2.805 5.835 2.975 ;
        RECT 5.125 3.825 5.455 3.995 ;
        RECT 5.665 3.825 5.835 3.995 ;
        RECT 5.205 3.825 5.835 3.995 ;
        RECT 6.125 3.825 6.295 3.995 ;
        RECT 5.665 3.825 6.295 3.995 ;
        RECT 6.585 3.825 6.755 3.995 ;
        RECT 6.125 3.825 6.755 3.995 ;
        RECT 7.045 3.825 7.215 3.995 ;
        RECT 6.585 3.825 7.215 3.995 ;
        RECT 7.505 3.825 7.675 3.995 ;
        RECT 7.045 3.825 7.675 3.995 ;
        RECT 7.965 3.825 8.135 3.995 ;
        RECT 7.505 3.825 8.135 3.995 ;
        RECT 7.885 3.825 8.215 3.995 ;
        RECT 8.805 3.825 9.135 3.995 ;
        RECT 8.885 3.485 9.055 3.655 ;
        RECT 8.885 3.485 9.055 3.995 ;
        RECT 9.345 3.485 9.515 3.655 ;
        RECT 8.885 3.485 9.515 3.655 ;
        RECT 9.345 3.145 9.515 3.315 ;
        RECT 9.345 3.145 9.515 3.655 ;
        RECT 9.345 2.805 9.515 2.975 ;
        RECT 9.345 2.805 9.515 3.315 ;
        RECT 9.345 2.465 9.515 2.635 ;
        RECT 9.345 2.465 9.515 2.975 ;
        RECT 9.345 2.125 9.515 2.295 ;
        RECT 9.345 2.125 9.515 2.635 ;
        RECT 9.345 1.785 9.515 1.955 ;
        RECT 9.345 1.785 9.515 2.295 ;
        RECT 9.265 1.785 9.595 1.955 ;
        RECT 1.525 0.085 1.695 0.255 ;
        RECT 1.525 0.085 1.695 0.595 ;
        RECT 4.285 0.085 4.455 0.255 ;
        RECT 4.285 0.085 4.455 0.595 ;
        RECT 6.125 0.085 6.295 0.255 ;
        RECT 6.125 0.085 6.295 0.595 ;
        RECT 7.965 0.085 8.135 0.255 ;
        RECT 7.965 0.085 8.135 0.595 ;
        RECT 9.805 0.085 9.975 0.255 ;
        RECT 9.805 0.085 9.975 0.595 ;
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 1.065 1.785 1.235 1.955 ;
  END
END iecrl_dffpc

END LIBRARY
