VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_buf
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_buf 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 3.220 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 3.220 5.060 ;
    END
  END PC2
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.155 1.955 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.955 ;
    END
  END AB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 0.935 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.425 2.615 0.935 ;
    END
  END YB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 3.220 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 5.355 3.220 5.525 ;
        RECT 0.605 0.385 0.775 1.055 ;
        RECT 1.525 0.385 1.695 1.055 ;
        RECT 2.445 0.385 2.615 1.055 ;
        RECT 0.605 2.915 0.775 3.245 ;
        RECT 1.525 2.915 1.695 3.245 ;
        RECT 2.445 2.915 2.615 3.245 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 1.525 3.145 1.695 3.655 ;
        RECT 1.525 3.825 1.695 3.995 ;
        RECT 1.525 3.485 1.695 3.995 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 1.525 3.825 1.695 4.335 ;
        RECT 1.525 0.085 1.695 0.255 ;
        RECT 1.525 0.085 1.695 0.595 ;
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
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.615 2.635 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.525 2.465 2.155 2.635 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 1.065 2.465 1.695 2.635 ;
        RECT 0.985 2.465 1.315 2.635 ;
        RECT 1.905 1.445 2.235 1.615 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 1.065 1.785 1.235 1.955 ;
  END
END iecrl_buf

END LIBRARY
