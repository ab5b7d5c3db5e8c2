VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN cmos_inv 0.000 0.000 ;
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
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 1.695 0.935 ;
    END
  END Y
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
        RECT 0.605 0.290 0.775 0.960 ;
        RECT 1.525 0.290 1.695 0.960 ;
        RECT 0.605 2.865 0.775 3.875 ;
        RECT 1.525 2.865 1.695 3.875 ;
        RECT 0.605 0.085 0.775 0.255 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 0.605 4.165 0.775 4.335 ;
        RECT 0.605 3.825 0.775 4.335 ;
        RECT 0.605 4.505 0.775 4.675 ;
        RECT 0.605 4.165 0.775 4.675 ;
        RECT 0.605 4.845 0.775 5.015 ;
        RECT 0.605 4.505 0.775 5.015 ;
        RECT 0.605 5.185 0.775 5.355 ;
        RECT 0.605 4.845 0.775 5.355 ;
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
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 1.065 1.785 1.235 1.955 ;
  END
END cmos_inv

END LIBRARY
