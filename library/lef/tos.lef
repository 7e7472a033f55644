VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

MACRO tos_cel2i_1
  CLASS CORE ;
  FOREIGN tos_cel2i_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.425 1.075 4.755 1.275 ;
        RECT 4.505 0.765 4.675 1.075 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.745 1.075 4.075 1.275 ;
        RECT 3.825 0.765 3.995 1.075 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.255 0.595 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 1.185 0.085 1.355 0.585 ;
        RECT 4.720 0.085 4.890 0.585 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.765 1.075 1.095 1.275 ;
        RECT 0.845 0.425 1.015 1.075 ;
        RECT 2.055 1.075 2.385 1.275 ;
        RECT 2.135 0.425 2.305 1.075 ;
        RECT 3.085 0.255 3.255 1.445 ;
        RECT 3.255 1.445 5.005 1.615 ;
        RECT 5.005 1.275 5.175 1.615 ;
        RECT 4.925 1.075 5.255 1.275 ;
        RECT 3.085 1.445 3.255 2.465 ;
        RECT 5.425 0.255 5.595 2.465 ;
        RECT 1.185 1.795 1.355 2.635 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 4.720 1.795 4.890 2.635 ;
      LAYER met1 ;
        RECT 0.785 0.395 1.075 0.440 ;
        RECT 2.075 0.395 2.365 0.440 ;
        RECT 0.785 0.580 1.075 0.625 ;
        RECT 2.075 0.580 2.365 0.625 ;
        RECT 0.785 0.440 5.365 0.580 ;
        RECT 5.365 0.395 5.655 0.625 ;
  END
END tos_cel2i_1

MACRO tos_cel2i_2
  CLASS CORE ;
  FOREIGN tos_cel2i_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.105 1.075 5.435 1.275 ;
        RECT 5.185 0.765 5.355 1.075 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.425 1.075 4.755 1.275 ;
        RECT 4.505 0.765 4.675 1.075 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.090 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.105 0.255 1.275 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.175 0.085 0.345 0.585 ;
        RECT 1.865 0.085 2.035 0.585 ;
        RECT 5.400 0.085 5.570 0.585 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.435 1.075 0.765 1.275 ;
        RECT 0.515 0.425 0.685 1.075 ;
        RECT 1.445 1.075 1.775 1.275 ;
        RECT 1.525 0.425 1.695 1.075 ;
        RECT 2.735 1.075 3.065 1.275 ;
        RECT 2.815 0.425 2.985 1.075 ;
        RECT 3.765 0.255 3.935 1.445 ;
        RECT 3.935 1.445 5.685 1.615 ;
        RECT 5.685 1.275 5.855 1.615 ;
        RECT 5.605 1.075 5.935 1.275 ;
        RECT 3.765 1.445 3.935 2.465 ;
        RECT 6.105 0.255 6.275 2.465 ;
        RECT 0.175 1.795 0.345 2.635 ;
        RECT 1.865 1.795 2.035 2.635 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 5.400 1.795 5.570 2.635 ;
      LAYER met1 ;
        RECT 0.455 0.395 0.745 0.440 ;
        RECT 1.465 0.395 1.755 0.440 ;
        RECT 2.755 0.395 3.045 0.440 ;
        RECT 0.455 0.580 0.745 0.625 ;
        RECT 1.465 0.580 1.755 0.625 ;
        RECT 2.755 0.580 3.045 0.625 ;
        RECT 0.455 0.440 6.045 0.580 ;
        RECT 6.045 0.395 6.335 0.625 ;
  END
END tos_cel2i_2

MACRO tos_maj3_1
  CLASS CORE ;
  FOREIGN tos_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.125 1.275 2.295 1.615 ;
        RECT 2.045 1.075 2.375 1.275 ;
        RECT 2.125 0.765 2.295 1.075 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.275 1.615 1.615 ;
        RECT 1.365 1.075 1.695 1.275 ;
        RECT 1.445 0.425 1.615 1.075 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.145 1.275 3.315 1.615 ;
        RECT 3.065 1.075 3.395 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 0.255 0.595 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 1.785 0.255 1.955 0.585 ;
        RECT 1.060 0.085 1.230 0.585 ;
        RECT 4.200 0.085 4.370 0.585 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 3.905 1.075 4.235 1.275 ;
        RECT 3.985 0.765 4.155 1.075 ;
        RECT 4.460 1.075 4.790 1.275 ;
        RECT 4.540 0.425 4.710 1.075 ;
        RECT 3.565 0.255 3.735 1.445 ;
        RECT 3.565 1.445 4.960 1.615 ;
        RECT 4.960 0.255 5.130 1.615 ;
        RECT 1.785 2.135 1.955 2.465 ;
        RECT 0.845 1.275 1.015 1.785 ;
        RECT 0.765 1.075 1.095 1.275 ;
        RECT 0.845 1.785 2.545 1.955 ;
        RECT 2.545 0.255 2.715 2.465 ;
        RECT 3.565 1.955 3.735 2.465 ;
        RECT 4.960 1.785 5.130 2.465 ;
        RECT 3.565 1.785 4.960 1.955 ;
        RECT 1.060 2.135 1.230 2.635 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 4.200 2.135 4.370 2.635 ;
      LAYER met1 ;
        RECT 1.385 0.395 1.675 0.440 ;
        RECT 1.385 0.580 1.675 0.625 ;
        RECT 1.385 0.440 4.480 0.580 ;
        RECT 4.480 0.395 4.770 0.625 ;
        RECT 2.065 0.735 2.355 0.780 ;
        RECT 2.065 0.920 2.355 0.965 ;
        RECT 2.065 0.780 3.925 0.920 ;
        RECT 3.925 0.735 4.215 0.965 ;
  END
END tos_maj3_1

MACRO tos_maj3_2
  CLASS CORE ;
  FOREIGN tos_maj3_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.145 1.275 3.315 1.615 ;
        RECT 3.065 1.075 3.395 1.275 ;
        RECT 3.145 0.765 3.315 1.075 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.465 1.275 2.635 1.615 ;
        RECT 2.385 1.075 2.715 1.275 ;
        RECT 2.465 0.425 2.635 1.075 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.165 1.275 4.335 1.615 ;
        RECT 4.085 1.075 4.415 1.275 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.630 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.105 0.255 1.275 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 2.805 0.255 2.975 0.585 ;
        RECT 0.175 0.085 0.345 0.585 ;
        RECT 1.865 0.085 2.035 0.585 ;
        RECT 5.220 0.085 5.390 0.585 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 4.925 1.075 5.255 1.275 ;
        RECT 5.005 0.765 5.175 1.075 ;
        RECT 5.480 1.075 5.810 1.275 ;
        RECT 5.560 0.425 5.730 1.075 ;
        RECT 4.585 0.255 4.755 1.445 ;
        RECT 4.585 1.445 5.980 1.615 ;
        RECT 5.980 0.255 6.150 1.615 ;
        RECT 0.515 1.275 0.685 2.295 ;
        RECT 0.435 1.075 0.765 1.275 ;
        RECT 1.525 1.275 1.695 2.295 ;
        RECT 1.445 1.075 1.775 1.275 ;
        RECT 2.805 2.135 2.975 2.465 ;
        RECT 3.565 0.255 3.735 2.465 ;
        RECT 4.585 1.955 4.755 2.465 ;
        RECT 5.980 1.785 6.150 2.465 ;
        RECT 4.585 1.785 5.980 1.955 ;
        RECT 0.175 1.795 0.345 2.635 ;
        RECT 1.865 1.795 2.035 2.635 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 5.220 2.135 5.390 2.635 ;
      LAYER met1 ;
        RECT 2.405 0.395 2.695 0.440 ;
        RECT 2.405 0.580 2.695 0.625 ;
        RECT 2.405 0.440 5.500 0.580 ;
        RECT 5.500 0.395 5.790 0.625 ;
        RECT 3.085 0.735 3.375 0.780 ;
        RECT 3.085 0.920 3.375 0.965 ;
        RECT 3.085 0.780 4.945 0.920 ;
        RECT 4.945 0.735 5.235 0.965 ;
        RECT 0.455 2.095 0.745 2.140 ;
        RECT 1.465 2.095 1.755 2.140 ;
        RECT 0.455 2.280 0.745 2.325 ;
        RECT 1.465 2.280 1.755 2.325 ;
        RECT 0.455 2.140 3.505 2.280 ;
        RECT 3.505 2.095 3.795 2.325 ;
  END
END tos_maj3_2

END LIBRARY
