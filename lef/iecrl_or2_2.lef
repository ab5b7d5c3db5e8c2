VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_or2_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_or2_2 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 4.600 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 4.600 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 4.600 5.060 ;
    END
  END PC2
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.955 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.445 3.995 1.955 ;
    END
  END AB
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.155 1.955 ;
    END
  END B
  PIN BB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.445 3.075 1.955 ;
    END
  END BB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.425 3.995 0.935 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 1.695 0.935 ;
    END
  END YB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 4.600 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.000 5.355 4.600 5.525 ;
        RECT 0.605 0.385 0.775 1.055 ;
        RECT 1.525 0.385 1.695 1.055 ;
        RECT 2.445 0.385 2.615 1.055 ;
        RECT 3.825 0.385 3.995 1.055 ;
        RECT 1.525 2.955 1.695 3.625 ;
        RECT 2.445 2.955 2.615 3.625 ;
        RECT 3.365 2.955 3.535 3.625 ;
        RECT 2.445 3.825 2.615 3.995 ;
        RECT 2.445 3.485 2.615 3.995 ;
        RECT 2.445 4.165 2.615 4.335 ;
        RECT 2.445 3.825 2.615 4.335 ;
        RECT 0.605 0.085 0.775 0.255 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 2.445 0.085 2.615 0.255 ;
        RECT 2.445 0.085 2.615 0.595 ;
        RECT 3.365 0.765 3.535 0.935 ;
        RECT 3.365 0.765 3.995 0.935 ;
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
        RECT 3.365 2.465 3.535 2.975 ;
        RECT 2.905 2.125 3.075 2.295 ;
        RECT 2.905 2.125 3.535 2.295 ;
        RECT 2.445 2.125 2.615 2.295 ;
        RECT 2.445 2.125 3.075 2.295 ;
        RECT 1.985 2.125 2.155 2.295 ;
        RECT 1.985 2.125 2.615 2.295 ;
        RECT 1.905 2.125 2.235 2.295 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.525 0.765 1.695 1.275 ;
        RECT 1.525 1.445 1.695 1.615 ;
        RECT 1.525 1.105 1.695 1.615 ;
        RECT 1.525 1.785 1.695 1.955 ;
        RECT 1.525 1.445 1.695 1.955 ;
        RECT 1.525 2.125 1.695 2.295 ;
        RECT 1.525 1.785 1.695 2.295 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.525 2.125 1.695 2.635 ;
        RECT 1.525 2.465 1.695 2.975 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.525 2.465 2.155 2.635 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 1.985 2.465 2.615 2.635 ;
        RECT 2.905 2.465 3.075 2.635 ;
        RECT 2.445 2.465 3.075 2.635 ;
        RECT 2.825 2.465 3.155 2.635 ;
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 1.065 1.785 1.235 1.955 ;
        RECT 3.745 1.445 4.075 1.615 ;
        RECT 3.825 1.785 3.995 1.955 ;
        RECT 1.905 1.445 2.235 1.615 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 2.825 1.445 3.155 1.615 ;
        RECT 2.905 1.785 3.075 1.955 ;
  END
END iecrl_or2_2

END LIBRARY
