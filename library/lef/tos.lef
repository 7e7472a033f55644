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
        RECT 4.165 1.275 4.335 1.615 ;
        RECT 4.085 1.075 4.415 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.485 1.275 3.655 1.615 ;
        RECT 3.405 1.075 3.735 1.275 ;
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
        RECT 0.345 1.575 0.675 2.425 ;
        RECT 0.425 0.805 0.595 1.575 ;
        RECT 0.345 0.295 0.675 0.805 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 4.585 0.465 4.755 0.545 ;
        RECT 4.505 0.295 4.835 0.465 ;
        RECT 4.585 0.085 4.755 0.295 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.980 0.295 1.310 0.805 ;
        RECT 1.060 0.085 1.230 0.295 ;
        RECT 4.165 0.295 4.335 0.735 ;
        RECT 2.960 0.465 4.165 0.545 ;
        RECT 2.880 0.295 4.165 0.465 ;
        RECT 4.585 0.735 4.755 1.075 ;
        RECT 4.165 0.735 4.585 0.905 ;
        RECT 4.585 1.075 5.255 1.275 ;
        RECT 2.960 0.545 3.130 1.615 ;
        RECT 2.880 2.255 3.210 2.425 ;
        RECT 2.960 2.125 3.130 2.255 ;
        RECT 2.010 1.275 2.180 1.785 ;
        RECT 0.765 1.075 2.260 1.275 ;
        RECT 2.010 1.785 5.005 1.955 ;
        RECT 5.005 1.445 5.425 1.615 ;
        RECT 5.005 1.615 5.175 2.175 ;
        RECT 5.425 0.465 5.595 1.615 ;
        RECT 5.345 0.295 5.675 0.465 ;
        RECT 5.005 2.175 5.675 2.425 ;
        RECT 5.345 1.915 5.675 2.175 ;
        RECT 1.060 2.425 1.230 2.635 ;
        RECT 0.980 1.575 1.310 2.425 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 4.585 2.425 4.755 2.635 ;
        RECT 4.505 2.255 4.835 2.425 ;
        RECT 4.585 2.175 4.755 2.255 ;
      LAYER met1 ;
        RECT 2.900 2.095 3.190 2.325 ;
        RECT 2.975 1.645 3.115 2.095 ;
        RECT 2.900 1.415 3.190 1.645 ;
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
        RECT 4.845 1.275 5.015 1.615 ;
        RECT 4.765 1.075 5.095 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.165 1.275 4.335 1.615 ;
        RECT 4.085 1.075 4.415 1.275 ;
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
        RECT 0.595 1.785 0.765 2.175 ;
        RECT 0.345 0.735 1.025 0.905 ;
        RECT 1.275 0.295 1.355 0.805 ;
        RECT 1.025 0.295 1.275 0.905 ;
        RECT 0.175 0.735 0.345 1.785 ;
        RECT 0.175 1.785 0.595 1.955 ;
        RECT 0.595 2.175 1.355 2.425 ;
        RECT 1.025 1.575 1.355 2.175 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.175 0.465 0.345 0.545 ;
        RECT 0.095 0.295 0.425 0.465 ;
        RECT 0.175 0.085 0.345 0.295 ;
        RECT 5.265 0.465 5.435 0.545 ;
        RECT 5.185 0.295 5.515 0.465 ;
        RECT 5.265 0.085 5.435 0.295 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 1.525 0.295 1.855 0.805 ;
        RECT 1.605 0.085 1.775 0.295 ;
        RECT 4.845 0.295 5.015 0.735 ;
        RECT 3.505 0.465 4.845 0.545 ;
        RECT 3.425 0.295 4.845 0.465 ;
        RECT 5.265 0.735 5.435 1.075 ;
        RECT 4.845 0.735 5.265 0.905 ;
        RECT 5.265 1.075 5.935 1.275 ;
        RECT 3.505 0.545 3.675 1.615 ;
        RECT 3.425 2.255 3.755 2.425 ;
        RECT 3.505 2.125 3.675 2.255 ;
        RECT 2.555 1.275 2.725 1.785 ;
        RECT 0.515 1.075 2.805 1.275 ;
        RECT 2.555 1.785 5.685 1.955 ;
        RECT 5.685 1.445 6.105 1.615 ;
        RECT 5.685 1.615 5.855 2.175 ;
        RECT 6.105 0.465 6.275 1.615 ;
        RECT 6.025 0.295 6.355 0.465 ;
        RECT 5.685 2.175 6.355 2.425 ;
        RECT 6.025 1.915 6.355 2.175 ;
        RECT 0.175 2.425 0.345 2.635 ;
        RECT 0.095 2.255 0.425 2.425 ;
        RECT 0.175 2.175 0.345 2.255 ;
        RECT 1.605 2.425 1.775 2.635 ;
        RECT 1.525 1.575 1.855 2.425 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 5.265 2.425 5.435 2.635 ;
        RECT 5.185 2.255 5.515 2.425 ;
        RECT 5.265 2.175 5.435 2.255 ;
      LAYER met1 ;
        RECT 3.445 2.095 3.735 2.325 ;
        RECT 3.520 1.645 3.660 2.095 ;
        RECT 3.445 1.415 3.735 1.645 ;
  END
END tos_cel2i_2

MACRO tos_maj3_1
  CLASS CORE ;
  FOREIGN tos_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.340 1.075 2.670 1.275 ;
        RECT 4.165 1.275 4.335 1.615 ;
        RECT 3.915 1.075 4.415 1.275 ;
      LAYER met1 ;
        RECT 2.360 1.075 2.650 1.305 ;
        RECT 2.435 0.920 2.575 1.075 ;
        RECT 3.855 1.075 4.145 1.305 ;
        RECT 3.930 0.780 4.070 1.075 ;
        RECT 2.435 0.780 3.930 0.920 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.785 1.275 1.955 1.785 ;
        RECT 1.705 1.075 2.035 1.275 ;
        RECT 4.585 1.075 5.255 1.275 ;
        RECT 1.785 1.785 4.585 1.955 ;
        RECT 4.585 1.275 4.755 1.955 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.485 1.275 3.655 1.615 ;
        RECT 3.405 1.075 3.735 1.275 ;
    END
  END C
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.575 0.675 2.425 ;
        RECT 0.425 0.805 0.595 1.575 ;
        RECT 0.345 0.295 0.675 0.805 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 2.000 0.465 2.170 0.545 ;
        RECT 1.920 0.295 2.250 0.465 ;
        RECT 1.060 0.465 1.230 0.545 ;
        RECT 0.980 0.295 1.310 0.465 ;
        RECT 1.060 0.085 1.230 0.295 ;
        RECT 4.585 0.465 4.755 0.545 ;
        RECT 4.505 0.295 4.835 0.465 ;
        RECT 4.585 0.085 4.755 0.295 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 4.165 0.295 4.335 0.735 ;
        RECT 3.915 0.465 4.165 0.545 ;
        RECT 3.835 0.295 4.165 0.465 ;
        RECT 5.005 0.295 5.470 0.465 ;
        RECT 5.005 0.465 5.390 0.545 ;
        RECT 4.165 0.735 5.005 0.905 ;
        RECT 5.005 0.545 5.175 0.905 ;
        RECT 0.765 1.075 1.095 1.275 ;
        RECT 0.845 0.905 1.015 1.075 ;
        RECT 2.850 0.735 3.020 1.275 ;
        RECT 0.845 0.735 2.850 0.905 ;
        RECT 2.590 0.295 3.100 0.465 ;
        RECT 2.590 0.465 3.020 0.545 ;
        RECT 2.420 0.295 2.590 0.735 ;
        RECT 1.920 2.255 2.250 2.425 ;
        RECT 2.000 2.175 2.170 2.255 ;
        RECT 2.770 2.255 3.100 2.425 ;
        RECT 2.850 2.125 3.020 2.255 ;
        RECT 3.835 2.255 4.335 2.425 ;
        RECT 3.915 2.175 4.165 2.255 ;
        RECT 4.165 2.125 4.335 2.255 ;
        RECT 5.005 2.125 5.470 2.425 ;
        RECT 5.140 1.915 5.470 2.125 ;
        RECT 1.060 2.425 1.230 2.635 ;
        RECT 0.980 1.575 1.310 2.425 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 4.585 2.425 4.755 2.635 ;
        RECT 4.505 2.255 4.835 2.425 ;
        RECT 4.585 2.175 4.755 2.255 ;
      LAYER met1 ;
        RECT 2.790 2.095 3.080 2.325 ;
        RECT 2.865 1.305 3.005 2.095 ;
        RECT 2.790 1.075 3.080 1.305 ;
        RECT 4.105 2.095 4.395 2.140 ;
        RECT 4.105 2.280 4.395 2.325 ;
        RECT 4.105 2.140 4.945 2.280 ;
        RECT 4.945 2.095 5.235 2.325 ;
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
        RECT 3.020 1.075 3.350 1.275 ;
        RECT 4.845 1.275 5.015 1.615 ;
        RECT 4.595 1.075 5.095 1.275 ;
      LAYER met1 ;
        RECT 3.040 1.075 3.330 1.305 ;
        RECT 3.115 0.920 3.255 1.075 ;
        RECT 4.535 1.075 4.825 1.305 ;
        RECT 4.610 0.780 4.750 1.075 ;
        RECT 3.115 0.780 4.610 0.920 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.465 1.275 2.635 1.785 ;
        RECT 2.385 1.075 2.715 1.275 ;
        RECT 5.265 1.075 5.935 1.275 ;
        RECT 2.465 1.785 5.265 1.955 ;
        RECT 5.265 1.275 5.435 1.955 ;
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
        RECT 0.595 1.785 0.765 2.175 ;
        RECT 0.345 0.735 1.025 0.905 ;
        RECT 1.275 0.295 1.355 0.805 ;
        RECT 1.025 0.295 1.275 0.905 ;
        RECT 0.175 0.735 0.345 1.785 ;
        RECT 0.175 1.785 0.595 1.955 ;
        RECT 0.595 2.175 1.355 2.425 ;
        RECT 1.025 1.575 1.355 2.175 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 2.680 0.465 2.850 0.545 ;
        RECT 2.600 0.295 2.930 0.465 ;
        RECT 0.175 0.465 0.345 0.545 ;
        RECT 0.095 0.295 0.425 0.465 ;
        RECT 0.175 0.085 0.345 0.295 ;
        RECT 1.740 0.465 1.910 0.545 ;
        RECT 1.660 0.295 1.990 0.465 ;
        RECT 1.740 0.085 1.910 0.295 ;
        RECT 5.265 0.465 5.435 0.545 ;
        RECT 5.185 0.295 5.515 0.465 ;
        RECT 5.265 0.085 5.435 0.295 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 4.845 0.295 5.015 0.735 ;
        RECT 4.595 0.465 4.845 0.545 ;
        RECT 4.515 0.295 4.845 0.465 ;
        RECT 5.685 0.295 6.150 0.465 ;
        RECT 5.685 0.465 6.070 0.545 ;
        RECT 4.845 0.735 5.685 0.905 ;
        RECT 5.685 0.545 5.855 0.905 ;
        RECT 0.515 1.075 1.775 1.275 ;
        RECT 1.525 0.905 1.695 1.075 ;
        RECT 3.530 0.735 3.700 1.275 ;
        RECT 1.525 0.735 3.530 0.905 ;
        RECT 3.270 0.295 3.780 0.465 ;
        RECT 3.270 0.465 3.700 0.545 ;
        RECT 3.100 0.295 3.270 0.735 ;
        RECT 2.600 2.255 2.930 2.425 ;
        RECT 2.680 2.175 2.850 2.255 ;
        RECT 3.450 2.255 3.780 2.425 ;
        RECT 3.530 2.125 3.700 2.255 ;
        RECT 4.515 2.255 5.015 2.425 ;
        RECT 4.595 2.175 4.845 2.255 ;
        RECT 4.845 2.125 5.015 2.255 ;
        RECT 5.685 2.125 6.150 2.425 ;
        RECT 5.820 1.915 6.150 2.125 ;
        RECT 0.175 2.425 0.345 2.635 ;
        RECT 0.095 2.255 0.425 2.425 ;
        RECT 0.175 2.175 0.345 2.255 ;
        RECT 1.740 2.425 1.910 2.635 ;
        RECT 1.660 1.575 1.990 2.425 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 5.265 2.425 5.435 2.635 ;
        RECT 5.185 2.255 5.515 2.425 ;
        RECT 5.265 2.175 5.435 2.255 ;
      LAYER met1 ;
        RECT 3.470 2.095 3.760 2.325 ;
        RECT 3.545 1.305 3.685 2.095 ;
        RECT 3.470 1.075 3.760 1.305 ;
        RECT 4.785 2.095 5.075 2.140 ;
        RECT 4.785 2.280 5.075 2.325 ;
        RECT 4.785 2.140 5.625 2.280 ;
        RECT 5.625 2.095 5.915 2.325 ;
  END
END tos_maj3_2

END LIBRARY
