VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_or2_4_hvt
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_or2_4_hvt 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 3.680 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 3.680 5.060 ;
    END
  END PC2
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.465 2.155 2.635 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 1.615 ;
    END
  END AB
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.465 3.075 2.975 ;
    END
  END B
  PIN BB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.105 2.615 1.615 ;
    END
  END BB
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
        RECT 1.065 2.125 1.235 2.635 ;
    END
  END YB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.690 3.680 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 5.355 3.680 5.525 ;
        RECT 0.605 0.345 0.775 0.675 ;
        RECT 1.985 0.345 2.155 0.675 ;
        RECT 1.065 1.850 1.235 2.180 ;
        RECT 1.985 1.850 2.155 2.180 ;
        RECT 2.905 1.850 3.075 2.180 ;
        RECT 0.605 2.930 0.775 4.280 ;
        RECT 1.525 2.930 1.695 4.280 ;
        RECT 2.445 2.930 2.615 4.280 ;
        RECT 1.985 0.085 2.155 0.255 ;
        RECT 1.985 0.085 2.155 0.595 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 1.985 0.425 2.155 0.935 ;
        RECT 1.985 1.105 2.155 1.275 ;
        RECT 1.985 0.765 2.155 1.275 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 1.985 1.105 2.155 1.615 ;
        RECT 1.985 1.445 2.155 1.955 ;
        RECT 1.445 2.465 1.775 2.635 ;
        RECT 1.985 2.465 2.155 2.635 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 0.605 2.465 0.775 2.635 ;
        RECT 0.605 2.465 1.235 2.635 ;
        RECT 0.525 2.465 0.855 2.635 ;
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
        RECT 1.985 4.165 2.615 4.335 ;
        RECT 2.445 2.465 2.615 2.635 ;
        RECT 2.445 2.465 2.615 2.975 ;
        RECT 2.445 2.125 2.615 2.295 ;
        RECT 2.445 2.125 2.615 2.635 ;
        RECT 2.445 2.125 3.075 2.295 ;
        RECT 0.985 1.105 1.315 1.275 ;
        RECT 1.065 1.445 1.235 1.615 ;
        RECT 1.525 4.165 1.695 4.335 ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 0.605 1.105 0.775 1.275 ;
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 0.605 1.445 0.775 1.615 ;
        RECT 0.605 1.105 0.775 1.615 ;
        RECT 0.605 1.785 0.775 1.955 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.605 2.125 0.775 2.295 ;
        RECT 0.605 1.785 0.775 2.295 ;
        RECT 0.145 2.125 0.315 2.295 ;
        RECT 0.145 2.125 0.775 2.295 ;
        RECT 0.145 2.465 0.315 2.635 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.805 0.315 2.975 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.775 2.975 ;
        RECT 0.605 4.505 0.775 4.675 ;
        RECT 0.605 4.165 0.775 4.675 ;
        RECT 0.605 4.845 0.775 5.015 ;
        RECT 0.605 4.505 0.775 5.015 ;
        RECT 1.065 4.845 1.235 5.015 ;
        RECT 0.605 4.845 1.235 5.015 ;
        RECT 1.525 4.845 1.695 5.015 ;
        RECT 1.065 4.845 1.695 5.015 ;
        RECT 1.985 4.845 2.155 5.015 ;
        RECT 1.525 4.845 2.155 5.015 ;
        RECT 1.905 4.845 2.235 5.015 ;
        RECT 2.825 2.465 3.155 2.635 ;
        RECT 2.905 2.805 3.075 2.975 ;
        RECT 2.365 1.105 2.695 1.275 ;
        RECT 2.445 1.445 2.615 1.615 ;
  END
END iecrl_or2_4_hvt

END LIBRARY
