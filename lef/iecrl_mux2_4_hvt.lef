VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iecrl_mux2_4_hvt
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN iecrl_mux2_4_hvt 0.000 0.000 ;
  SIZE 8.280 BY 5.440 ;
  SYMMETRY X Y ;
  SITE serec16t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 8.280 5.680 ;
    END
  END VPWR
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.120 8.280 4.380 ;
    END
  END PC
  PIN PC2
    DIRECTION INPUT ;
    USE CLOCK ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.800 8.280 5.060 ;
    END
  END PC2
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.635 ;
    END
  END A0
  PIN A0B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 3.145 5.835 3.655 ;
    END
  END A0B
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 3.485 3.075 3.655 ;
    END
  END A1
  PIN A1B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 3.145 6.755 3.655 ;
    END
  END A1B
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.465 2.615 2.975 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.125 1.695 2.635 ;
    END
  END SB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.425 4.455 0.935 ;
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
        RECT 0.000 2.690 8.280 5.630 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 2.690 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.000 5.355 8.280 5.525 ;
        RECT 0.605 0.360 0.775 1.710 ;
        RECT 1.985 0.360 2.155 1.710 ;
        RECT 3.365 0.360 3.535 1.710 ;
        RECT 4.285 0.360 4.455 1.710 ;
        RECT 5.665 0.360 5.835 1.710 ;
        RECT 7.045 0.360 7.215 1.710 ;
        RECT 3.365 2.865 3.535 4.555 ;
        RECT 4.285 2.865 4.455 4.555 ;
        RECT 5.205 2.865 5.375 4.555 ;
        RECT 1.445 2.125 1.775 2.295 ;
        RECT 1.525 2.465 1.695 2.635 ;
        RECT 1.985 2.125 2.155 2.295 ;
        RECT 1.525 2.125 2.155 2.295 ;
        RECT 2.445 2.125 2.615 2.295 ;
        RECT 1.985 2.125 2.615 2.295 ;
        RECT 2.905 2.125 3.075 2.295 ;
        RECT 2.445 2.125 3.075 2.295 ;
        RECT 3.365 2.125 3.535 2.295 ;
        RECT 2.905 2.125 3.535 2.295 ;
        RECT 3.825 2.125 3.995 2.295 ;
        RECT 3.365 2.125 3.995 2.295 ;
        RECT 4.285 2.125 4.455 2.295 ;
        RECT 3.825 2.125 4.455 2.295 ;
        RECT 4.745 2.125 4.915 2.295 ;
        RECT 4.285 2.125 4.915 2.295 ;
        RECT 4.665 2.125 4.995 2.295 ;
        RECT 2.365 2.465 2.695 2.635 ;
        RECT 2.445 2.805 2.615 2.975 ;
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
        RECT 6.505 2.465 6.835 2.635 ;
        RECT 0.605 0.085 0.775 0.255 ;
        RECT 0.605 0.085 0.775 0.595 ;
        RECT 3.365 0.085 3.535 0.255 ;
        RECT 3.365 0.085 3.535 0.595 ;
        RECT 5.665 0.085 5.835 0.255 ;
        RECT 5.665 0.085 5.835 0.595 ;
        RECT 3.825 1.445 3.995 1.615 ;
        RECT 3.825 1.445 4.455 1.615 ;
        RECT 3.825 1.785 3.995 1.955 ;
        RECT 3.825 1.445 3.995 1.955 ;
        RECT 3.745 1.785 4.075 1.955 ;
        RECT 4.285 1.785 4.455 1.955 ;
        RECT 3.825 1.785 4.455 1.955 ;
        RECT 4.745 1.785 4.915 1.955 ;
        RECT 4.285 1.785 4.915 1.955 ;
        RECT 5.205 1.785 5.375 1.955 ;
        RECT 4.745 1.785 5.375 1.955 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 5.205 1.785 5.375 2.295 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 5.205 2.125 5.835 2.295 ;
        RECT 6.125 2.125 6.295 2.295 ;
        RECT 5.665 2.125 6.295 2.295 ;
        RECT 6.125 1.785 6.295 1.955 ;
        RECT 6.125 1.785 6.295 2.295 ;
        RECT 6.125 1.445 6.295 1.615 ;
        RECT 6.125 1.445 6.295 1.955 ;
        RECT 6.585 1.445 6.755 1.615 ;
        RECT 6.125 1.445 6.755 1.615 ;
        RECT 6.585 1.445 7.215 1.615 ;
        RECT 6.585 2.125 6.755 2.295 ;
        RECT 6.125 2.125 6.755 2.295 ;
        RECT 7.045 2.125 7.215 2.295 ;
        RECT 6.585 2.125 7.215 2.295 ;
        RECT 7.045 2.465 7.215 2.635 ;
        RECT 7.045 2.125 7.215 2.635 ;
        RECT 7.045 2.805 7.215 2.975 ;
        RECT 7.045 2.465 7.215 2.975 ;
        RECT 6.585 2.805 6.755 2.975 ;
        RECT 6.585 2.805 7.215 2.975 ;
        RECT 6.125 2.805 6.295 2.975 ;
        RECT 6.125 2.805 6.755 2.975 ;
        RECT 5.665 2.805 5.835 2.975 ;
        RECT 5.665 2.805 6.295 2.975 ;
        RECT 5.205 2.805 5.835 2.975 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 1.985 1.445 2.155 1.955 ;
        RECT 1.525 1.785 1.695 1.955 ;
        RECT 1.525 1.785 2.155 1.955 ;
        RECT 1.065 1.785 1.235 1.955 ;
        RECT 1.065 1.785 1.695 1.955 ;
        RECT 1.065 2.125 1.235 2.295 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 1.065 2.465 1.235 2.635 ;
        RECT 1.065 2.125 1.235 2.635 ;
        RECT 1.065 2.805 1.235 2.975 ;
        RECT 1.065 2.465 1.235 2.975 ;
        RECT 1.525 2.805 1.695 2.975 ;
        RECT 1.065 2.805 1.695 2.975 ;
        RECT 1.985 2.805 2.155 2.975 ;
        RECT 1.525 2.805 2.155 2.975 ;
        RECT 1.985 3.145 2.155 3.315 ;
        RECT 1.985 2.805 2.155 3.315 ;
        RECT 2.445 3.145 2.615 3.315 ;
        RECT 1.985 3.145 2.615 3.315 ;
        RECT 2.905 3.145 3.075 3.315 ;
        RECT 2.445 3.145 3.075 3.315 ;
        RECT 2.905 3.145 3.535 3.315 ;
        RECT 3.365 4.845 3.535 5.015 ;
        RECT 3.365 4.505 3.535 5.015 ;
        RECT 3.825 4.845 3.995 5.015 ;
        RECT 3.365 4.845 3.995 5.015 ;
        RECT 4.285 4.845 4.455 5.015 ;
        RECT 3.825 4.845 4.455 5.015 ;
        RECT 4.745 4.845 4.915 5.015 ;
        RECT 4.285 4.845 4.915 5.015 ;
        RECT 4.665 4.845 4.995 5.015 ;
        RECT 0.525 2.125 0.855 2.295 ;
        RECT 0.605 2.465 0.775 2.635 ;
        RECT 5.585 3.145 5.915 3.315 ;
        RECT 5.665 3.485 5.835 3.655 ;
        RECT 2.825 3.485 3.155 3.655 ;
        RECT 2.445 3.485 2.615 3.655 ;
        RECT 2.905 3.485 3.075 3.655 ;
        RECT 6.505 3.145 6.835 3.315 ;
        RECT 6.585 3.485 6.755 3.655 ;
        RECT 4.285 1.710 4.455 1.785 ;
  END
END iecrl_mux2_4_hvt

END LIBRARY
