VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

MACRO tos_cel2i_1
  CLASS CORE ;
  FOREIGN tos_cel2i_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.505 1.275 4.675 1.615 ;
        RECT 4.425 1.075 4.755 1.275 ;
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
        RECT 4.925 0.465 5.095 0.545 ;
        RECT 4.845 0.295 5.175 0.465 ;
        RECT 4.925 0.085 5.095 0.295 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.980 0.295 1.310 0.805 ;
        RECT 1.060 0.085 1.230 0.295 ;
        RECT 0.765 1.075 2.260 1.275 ;
        RECT 2.010 0.295 2.180 1.075 ;
        RECT 3.485 0.295 3.655 0.905 ;
        RECT 2.960 0.465 3.485 0.545 ;
        RECT 2.880 0.295 3.485 0.465 ;
        RECT 4.925 0.735 5.095 1.075 ;
        RECT 3.655 0.735 4.925 0.905 ;
        RECT 4.925 1.075 5.595 1.275 ;
        RECT 2.880 1.575 3.210 2.175 ;
        RECT 2.880 2.175 3.905 2.425 ;
        RECT 3.905 0.905 4.075 2.425 ;
        RECT 5.345 0.545 5.515 0.595 ;
        RECT 5.685 1.915 6.015 2.425 ;
        RECT 5.765 0.545 5.935 1.915 ;
        RECT 5.345 0.295 6.015 0.465 ;
        RECT 5.345 0.465 5.935 0.545 ;
        RECT 1.060 2.425 1.230 2.635 ;
        RECT 0.980 1.575 1.310 2.425 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 4.925 2.425 5.095 2.635 ;
        RECT 4.845 1.575 5.175 2.425 ;
      LAYER met1 ;
        RECT 1.950 0.395 2.240 0.440 ;
        RECT 1.950 0.580 2.240 0.625 ;
        RECT 1.950 0.440 5.285 0.580 ;
        RECT 5.285 0.395 5.575 0.625 ;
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
        RECT 5.185 1.275 5.355 1.615 ;
        RECT 5.105 1.075 5.435 1.275 ;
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
        RECT 1.025 1.575 1.355 2.425 ;
        RECT 1.105 0.805 1.275 1.575 ;
        RECT 1.025 0.295 1.355 0.805 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 5.605 0.465 5.775 0.545 ;
        RECT 5.525 0.295 5.855 0.465 ;
        RECT 5.605 0.085 5.775 0.295 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.095 0.295 0.425 0.805 ;
        RECT 0.175 0.085 0.345 0.295 ;
        RECT 1.670 0.295 2.000 0.805 ;
        RECT 1.750 0.085 1.920 0.295 ;
        RECT 0.310 1.075 0.640 1.275 ;
        RECT 1.455 1.075 2.950 1.275 ;
        RECT 2.700 0.295 2.870 1.075 ;
        RECT 4.165 0.295 4.335 0.905 ;
        RECT 3.650 0.465 4.165 0.545 ;
        RECT 3.570 0.295 4.165 0.465 ;
        RECT 5.605 0.735 5.775 1.075 ;
        RECT 4.335 0.735 5.605 0.905 ;
        RECT 5.605 1.075 6.275 1.275 ;
        RECT 3.570 1.575 3.900 2.175 ;
        RECT 3.570 2.175 4.585 2.425 ;
        RECT 4.585 0.905 4.755 2.425 ;
        RECT 6.025 0.545 6.195 0.595 ;
        RECT 6.365 1.915 6.695 2.425 ;
        RECT 6.445 0.545 6.615 1.915 ;
        RECT 6.025 0.295 6.695 0.465 ;
        RECT 6.025 0.465 6.615 0.545 ;
        RECT 0.175 2.425 0.345 2.635 ;
        RECT 0.095 1.575 0.425 2.425 ;
        RECT 1.750 2.425 1.920 2.635 ;
        RECT 1.670 1.575 2.000 2.425 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 5.605 2.425 5.775 2.635 ;
        RECT 5.525 1.575 5.855 2.425 ;
      LAYER met1 ;
        RECT 2.640 0.395 2.930 0.440 ;
        RECT 2.640 0.580 2.930 0.625 ;
        RECT 2.640 0.440 5.965 0.580 ;
        RECT 5.965 0.395 6.255 0.625 ;
        RECT 0.330 1.075 0.620 1.120 ;
        RECT 0.330 1.260 0.620 1.305 ;
        RECT 0.330 1.120 1.475 1.260 ;
        RECT 1.475 1.075 1.765 1.305 ;
  END
END tos_cel2i_2

MACRO tos_lat2p_1
  CLASS CORE ;
  FOREIGN tos_lat2p_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.815 1.075 5.095 1.275 ;
        RECT 4.845 0.735 5.015 1.075 ;
        RECT 9.165 1.075 9.495 1.275 ;
        RECT 0.845 1.275 1.015 1.615 ;
        RECT 1.015 1.445 1.515 1.615 ;
        RECT 0.765 1.075 1.095 1.275 ;
      LAYER met1 ;
        RECT 1.285 1.415 1.575 1.460 ;
        RECT 1.575 1.460 3.830 1.600 ;
        RECT 1.285 1.460 1.575 1.645 ;
        RECT 3.830 1.305 3.970 1.600 ;
        RECT 3.755 1.075 4.045 1.305 ;
        RECT 4.785 0.920 5.075 0.965 ;
        RECT 7.545 1.120 7.685 1.800 ;
        RECT 7.265 0.780 7.405 1.120 ;
        RECT 7.265 1.120 7.545 1.260 ;
        RECT 4.785 0.735 5.075 0.920 ;
        RECT 5.075 0.780 7.265 0.920 ;
        RECT 7.545 1.800 9.260 1.940 ;
        RECT 9.260 1.305 9.400 1.940 ;
        RECT 9.185 1.075 9.475 1.305 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.615 1.075 6.055 1.275 ;
        RECT 6.055 0.905 6.225 1.275 ;
        RECT 8.245 1.275 8.415 1.445 ;
        RECT 8.165 1.075 8.495 1.275 ;
        RECT 8.245 0.735 8.415 1.075 ;
        RECT 6.055 0.735 8.245 0.905 ;
        RECT 8.245 1.445 10.095 1.615 ;
        RECT 10.095 1.275 10.265 1.615 ;
        RECT 10.015 1.075 10.345 1.275 ;
    END
  END C2
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 2.255 0.675 2.425 ;
        RECT 0.425 0.465 0.595 2.255 ;
        RECT 0.345 0.295 0.675 0.465 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.225 2.255 11.555 2.425 ;
        RECT 11.305 0.465 11.475 2.255 ;
        RECT 11.225 0.295 11.555 0.465 ;
    END
  END D2
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.385 1.955 2.715 2.425 ;
        RECT 2.365 0.295 2.715 0.805 ;
        RECT 2.195 0.295 2.365 1.575 ;
        RECT 2.195 1.575 2.715 1.955 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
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
        RECT -0.190 1.305 12.150 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 2.965 0.465 3.135 0.545 ;
        RECT 2.885 0.295 3.215 0.465 ;
        RECT 2.965 0.085 3.135 0.295 ;
        RECT 5.275 0.465 5.445 0.545 ;
        RECT 5.195 0.295 5.525 0.465 ;
        RECT 5.275 0.085 5.445 0.295 ;
        RECT 6.475 0.465 6.645 0.545 ;
        RECT 6.395 0.295 6.725 0.465 ;
        RECT 6.475 0.085 6.645 0.295 ;
        RECT 0.000 -0.085 11.960 0.085 ;
        RECT 4.505 0.295 4.585 0.465 ;
        RECT 4.405 0.295 4.505 0.545 ;
        RECT 4.235 0.295 4.405 0.595 ;
        RECT 1.265 1.075 1.595 1.275 ;
        RECT 1.345 0.295 1.515 1.075 ;
        RECT 5.445 0.735 5.865 0.905 ;
        RECT 5.275 0.735 5.445 1.275 ;
        RECT 5.865 0.295 6.160 0.465 ;
        RECT 5.865 0.465 6.080 0.545 ;
        RECT 5.695 0.295 5.865 0.735 ;
        RECT 8.665 1.075 8.995 1.275 ;
        RECT 9.675 0.465 9.845 1.275 ;
        RECT 9.595 0.295 9.925 0.465 ;
        RECT 3.385 1.275 3.555 1.615 ;
        RECT 3.555 1.445 6.225 1.615 ;
        RECT 3.305 1.075 3.635 1.275 ;
        RECT 1.695 2.255 2.025 2.425 ;
        RECT 1.775 0.465 1.945 2.255 ;
        RECT 1.695 0.295 2.025 0.465 ;
        RECT 2.600 1.075 2.965 1.275 ;
        RECT 3.385 0.295 4.065 0.465 ;
        RECT 3.385 0.465 3.985 0.545 ;
        RECT 2.965 0.735 3.385 0.905 ;
        RECT 2.965 0.905 3.135 1.785 ;
        RECT 3.385 0.545 3.555 0.905 ;
        RECT 3.385 1.955 3.555 2.175 ;
        RECT 3.385 2.175 4.065 2.425 ;
        RECT 3.735 1.955 4.065 2.175 ;
        RECT 2.965 1.785 6.475 1.955 ;
        RECT 6.475 1.075 7.145 1.275 ;
        RECT 6.475 1.275 6.645 1.955 ;
        RECT 4.255 2.255 4.585 2.425 ;
        RECT 4.335 2.125 4.505 2.255 ;
        RECT 5.695 2.125 5.865 2.175 ;
        RECT 5.695 2.175 6.055 2.425 ;
        RECT 6.055 2.125 6.225 2.425 ;
        RECT 6.895 2.125 7.065 2.175 ;
        RECT 7.530 1.275 7.700 2.175 ;
        RECT 7.450 1.075 7.780 1.275 ;
        RECT 6.895 2.175 9.245 2.425 ;
        RECT 9.415 1.785 10.595 1.955 ;
        RECT 9.245 1.785 9.415 2.425 ;
        RECT 10.595 1.275 10.765 1.955 ;
        RECT 10.515 1.075 10.845 1.275 ;
        RECT 9.595 2.255 9.925 2.425 ;
        RECT 9.675 2.125 9.845 2.255 ;
        RECT 2.965 2.425 3.135 2.635 ;
        RECT 2.885 2.255 3.215 2.425 ;
        RECT 2.965 2.175 3.135 2.255 ;
        RECT 5.275 2.425 5.445 2.635 ;
        RECT 5.195 2.255 5.525 2.425 ;
        RECT 5.275 2.175 5.445 2.255 ;
        RECT 0.000 2.635 11.960 2.805 ;
        RECT 6.475 2.425 6.645 2.635 ;
        RECT 6.395 2.255 6.725 2.425 ;
        RECT 6.475 2.175 6.645 2.255 ;
      LAYER met1 ;
        RECT 1.715 1.075 2.005 1.120 ;
        RECT 1.715 1.260 2.005 1.305 ;
        RECT 1.715 1.120 3.325 1.260 ;
        RECT 3.325 1.075 3.615 1.305 ;
        RECT 1.285 0.395 1.575 0.440 ;
        RECT 1.285 0.580 1.575 0.625 ;
        RECT 8.615 1.075 8.905 1.305 ;
        RECT 8.690 0.780 8.830 1.075 ;
        RECT 7.545 0.440 7.685 0.920 ;
        RECT 7.685 0.780 8.690 0.920 ;
        RECT 1.285 0.440 7.545 0.580 ;
        RECT 4.175 0.395 4.465 0.440 ;
        RECT 4.275 2.095 4.565 2.325 ;
        RECT 4.350 1.260 4.490 2.095 ;
        RECT 4.250 0.625 4.390 1.120 ;
        RECT 4.175 0.580 4.465 0.625 ;
        RECT 4.250 1.120 4.490 1.260 ;
        RECT 5.290 1.305 5.430 2.140 ;
        RECT 5.215 1.075 5.505 1.305 ;
        RECT 5.635 2.095 6.285 2.140 ;
        RECT 5.635 2.280 6.285 2.325 ;
        RECT 5.290 2.140 6.835 2.280 ;
        RECT 6.835 2.095 7.125 2.325 ;
        RECT 5.995 1.600 6.285 1.645 ;
        RECT 7.265 1.460 7.405 2.140 ;
        RECT 5.995 1.415 6.285 1.600 ;
        RECT 6.285 1.460 7.265 1.600 ;
        RECT 7.265 2.140 9.615 2.280 ;
        RECT 9.615 2.095 9.905 2.325 ;
        RECT 9.690 1.305 9.830 2.095 ;
        RECT 9.615 1.075 9.905 1.305 ;
  END
END tos_lat2p_1

MACRO tos_maj3_1
  CLASS CORE ;
  FOREIGN tos_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.245 0.735 4.415 1.075 ;
        RECT 3.145 0.735 4.245 0.905 ;
        RECT 4.245 1.075 4.835 1.275 ;
        RECT 2.805 1.275 2.975 1.615 ;
        RECT 2.725 1.075 3.145 1.275 ;
        RECT 3.145 0.905 3.315 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.785 1.275 1.955 1.785 ;
        RECT 1.705 1.075 2.035 1.275 ;
        RECT 1.785 1.785 4.245 1.955 ;
        RECT 4.415 1.445 5.005 1.615 ;
        RECT 4.245 1.445 4.415 1.955 ;
        RECT 5.175 1.075 5.675 1.275 ;
        RECT 5.005 1.075 5.175 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.275 3.995 1.615 ;
        RECT 3.745 1.075 4.075 1.275 ;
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
        RECT 0.345 1.575 0.675 2.425 ;
        RECT 0.425 0.805 0.595 1.575 ;
        RECT 0.345 0.295 0.675 0.805 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 2.215 0.465 2.385 0.545 ;
        RECT 2.135 0.295 2.465 0.465 ;
        RECT 1.060 0.465 1.230 0.545 ;
        RECT 0.980 0.295 1.310 0.465 ;
        RECT 1.060 0.085 1.230 0.295 ;
        RECT 5.005 0.465 5.175 0.545 ;
        RECT 4.925 0.295 5.255 0.465 ;
        RECT 5.005 0.085 5.175 0.295 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 4.585 0.295 4.755 0.735 ;
        RECT 4.245 0.465 4.585 0.545 ;
        RECT 4.165 0.295 4.585 0.465 ;
        RECT 5.425 0.295 5.890 0.465 ;
        RECT 5.425 0.465 5.810 0.545 ;
        RECT 4.585 0.735 5.425 0.905 ;
        RECT 5.425 0.545 5.595 0.905 ;
        RECT 0.765 1.075 1.095 1.275 ;
        RECT 0.845 0.905 1.015 1.075 ;
        RECT 2.215 0.905 2.385 1.615 ;
        RECT 2.805 0.295 3.395 0.465 ;
        RECT 2.805 0.465 3.315 0.545 ;
        RECT 0.845 0.735 2.805 0.905 ;
        RECT 2.805 0.545 2.975 0.905 ;
        RECT 2.135 2.255 2.465 2.425 ;
        RECT 2.215 2.175 2.385 2.255 ;
        RECT 2.805 2.125 2.975 2.255 ;
        RECT 2.975 2.175 3.315 2.255 ;
        RECT 2.805 2.255 3.395 2.425 ;
        RECT 4.165 2.255 4.585 2.425 ;
        RECT 4.245 2.175 4.585 2.255 ;
        RECT 4.585 1.955 4.755 2.425 ;
        RECT 5.425 1.785 5.595 2.425 ;
        RECT 5.595 1.915 5.890 2.425 ;
        RECT 4.585 1.785 5.425 1.955 ;
        RECT 1.060 2.425 1.230 2.635 ;
        RECT 0.980 1.575 1.310 2.425 ;
        RECT 0.000 2.635 6.440 2.805 ;
        RECT 5.005 2.425 5.175 2.635 ;
        RECT 4.925 2.255 5.255 2.425 ;
        RECT 5.005 2.175 5.175 2.255 ;
      LAYER met1 ;
        RECT 2.230 1.645 2.370 2.140 ;
        RECT 2.155 1.415 2.445 1.645 ;
        RECT 2.230 2.140 2.745 2.280 ;
        RECT 2.745 2.095 3.035 2.325 ;
  END
END tos_maj3_1

MACRO tos_maj3_2
  CLASS CORE ;
  FOREIGN tos_maj3_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.925 0.735 5.095 1.075 ;
        RECT 3.915 0.735 4.925 0.905 ;
        RECT 4.925 1.075 5.515 1.275 ;
        RECT 3.485 1.275 3.655 1.615 ;
        RECT 3.405 1.075 3.915 1.275 ;
        RECT 3.915 0.905 4.085 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.465 1.275 2.635 1.955 ;
        RECT 2.385 1.075 2.715 1.275 ;
        RECT 5.095 1.445 5.855 1.615 ;
        RECT 5.855 1.075 6.355 1.275 ;
        RECT 5.685 1.075 5.855 1.445 ;
        RECT 3.915 1.785 4.925 1.955 ;
        RECT 4.925 1.445 5.095 1.955 ;
      LAYER met1 ;
        RECT 2.405 1.755 2.695 1.800 ;
        RECT 2.405 1.940 2.695 1.985 ;
        RECT 2.405 1.800 3.855 1.940 ;
        RECT 3.855 1.755 4.145 1.985 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.505 1.275 4.675 1.615 ;
        RECT 4.425 1.075 4.755 1.275 ;
    END
  END C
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
        RECT 2.885 0.465 3.055 0.545 ;
        RECT 2.805 0.295 3.135 0.465 ;
        RECT 0.175 0.465 0.345 0.545 ;
        RECT 0.095 0.295 0.425 0.465 ;
        RECT 0.175 0.085 0.345 0.295 ;
        RECT 1.740 0.465 1.910 0.545 ;
        RECT 1.660 0.295 1.990 0.465 ;
        RECT 1.740 0.085 1.910 0.295 ;
        RECT 5.685 0.465 5.855 0.545 ;
        RECT 5.605 0.295 5.935 0.465 ;
        RECT 5.685 0.085 5.855 0.295 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 5.265 0.295 5.435 0.735 ;
        RECT 4.925 0.465 5.265 0.545 ;
        RECT 4.845 0.295 5.265 0.465 ;
        RECT 6.105 0.295 6.570 0.465 ;
        RECT 6.105 0.465 6.490 0.545 ;
        RECT 5.265 0.735 6.105 0.905 ;
        RECT 6.105 0.545 6.275 0.905 ;
        RECT 2.805 2.255 3.135 2.425 ;
        RECT 2.885 2.175 3.055 2.255 ;
        RECT 0.515 1.075 1.775 1.275 ;
        RECT 1.525 0.905 1.695 1.075 ;
        RECT 3.485 1.785 3.655 2.425 ;
        RECT 3.655 2.175 4.085 2.255 ;
        RECT 3.655 2.255 4.165 2.425 ;
        RECT 2.885 0.905 3.055 1.785 ;
        RECT 2.885 1.785 3.485 1.955 ;
        RECT 3.485 0.295 4.165 0.465 ;
        RECT 3.485 0.465 4.085 0.545 ;
        RECT 1.525 0.735 3.485 0.905 ;
        RECT 3.485 0.545 3.655 0.905 ;
        RECT 4.845 2.255 5.265 2.425 ;
        RECT 4.925 2.175 5.265 2.255 ;
        RECT 5.265 1.955 5.435 2.425 ;
        RECT 6.105 1.785 6.275 2.425 ;
        RECT 6.275 1.915 6.570 2.425 ;
        RECT 5.265 1.785 6.105 1.955 ;
        RECT 0.175 2.425 0.345 2.635 ;
        RECT 0.095 2.255 0.425 2.425 ;
        RECT 0.175 2.175 0.345 2.255 ;
        RECT 1.740 2.425 1.910 2.635 ;
        RECT 1.660 1.575 1.990 2.425 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 5.685 2.425 5.855 2.635 ;
        RECT 5.605 2.255 5.935 2.425 ;
        RECT 5.685 2.175 5.855 2.255 ;
  END
END tos_maj3_2

END LIBRARY
