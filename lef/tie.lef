VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN tie 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 2.300 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 2.300 5.060 ;
    END
  END PC2
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.955 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 0.935 ;
    END
  END LO
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 2.300 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 5.355 2.300 5.525 ;
        RECT 0.605 0.345 0.775 0.675 ;
        RECT 1.525 0.345 1.695 0.675 ;
        RECT 0.605 2.915 0.775 3.245 ;
        RECT 1.525 2.915 1.695 3.245 ;
        RECT 0.605 2.465 0.775 2.635 ;
        RECT 0.605 2.465 0.775 2.975 ;
        RECT 0.605 2.125 0.775 2.295 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 0.605 1.785 0.775 1.955 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 0.605 1.445 1.235 1.615 ;
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 1.065 1.105 1.235 1.275 ;
        RECT 0.605 1.105 1.235 1.275 ;
        RECT 1.525 1.105 1.695 1.275 ;
        RECT 1.065 1.105 1.695 1.275 ;
        RECT 1.525 1.445 1.695 1.615 ;
        RECT 1.525 1.105 1.695 1.615 ;
        RECT 1.525 1.785 1.695 1.955 ;
        RECT 1.525 1.445 1.695 1.955 ;
        RECT 1.065 1.785 1.235 1.955 ;
        RECT 1.065 1.785 1.695 1.955 ;
        RECT 1.065 2.125 1.235 2.295 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 0.985 2.125 1.315 2.295 ;
        RECT 1.525 0.085 1.695 0.255 ;
        RECT 1.525 0.085 1.695 0.595 ;
        RECT 1.525 3.485 1.695 3.655 ;
        RECT 1.525 3.145 1.695 3.655 ;
        RECT 1.525 3.825 1.695 3.995 ;
        RECT 1.525 3.485 1.695 3.995 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 1.525 3.825 1.695 4.335 ;
        RECT 1.525 4.505 1.695 4.675 ;
        RECT 1.525 4.165 1.695 4.675 ;
        RECT 1.525 4.845 1.695 5.015 ;
        RECT 1.525 4.505 1.695 5.015 ;
        RECT 1.525 5.185 1.695 5.355 ;
        RECT 1.525 4.845 1.695 5.355 ;
  END
END tie

END LIBRARY
