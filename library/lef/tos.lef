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
        RECT 4.925 0.085 5.095 0.545 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 1.105 0.085 1.275 0.885 ;
        RECT 0.765 0.995 0.935 1.075 ;
        RECT 0.765 1.275 0.935 1.325 ;
        RECT 2.055 0.995 2.225 1.955 ;
        RECT 0.765 1.075 2.055 1.275 ;
        RECT 3.005 0.465 3.175 0.905 ;
        RECT 2.925 0.295 3.255 0.465 ;
        RECT 4.925 0.735 5.095 0.995 ;
        RECT 3.175 0.735 4.925 0.905 ;
        RECT 5.200 0.995 5.370 1.325 ;
        RECT 4.925 0.995 5.200 1.275 ;
        RECT 2.925 1.575 3.255 2.425 ;
        RECT 3.005 0.905 3.175 1.575 ;
        RECT 5.460 1.785 5.540 2.425 ;
        RECT 3.915 1.785 5.460 1.955 ;
        RECT 5.540 0.465 5.710 1.915 ;
        RECT 5.540 1.915 5.790 2.425 ;
        RECT 5.460 0.295 5.790 0.465 ;
        RECT 1.105 1.495 1.275 2.635 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 4.925 2.175 5.095 2.635 ;
      LAYER met1 ;
        RECT 1.995 1.755 2.285 1.800 ;
        RECT 1.995 1.940 2.285 1.985 ;
        RECT 1.995 1.800 3.855 1.940 ;
        RECT 3.855 1.755 4.145 1.985 ;
  END
END tos_cel2i_1

MACRO tos_cel2i_2
  CLASS CORE ;
  FOREIGN tos_cel2i_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.525 1.275 5.695 1.615 ;
        RECT 5.445 1.075 5.775 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.505 1.275 4.675 1.615 ;
        RECT 4.425 1.075 4.755 1.275 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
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
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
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
        RECT 5.945 0.085 6.115 0.545 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.175 0.085 0.345 0.885 ;
        RECT 1.875 0.085 2.045 0.885 ;
        RECT 0.515 0.995 0.685 1.325 ;
        RECT 1.535 0.995 1.705 1.075 ;
        RECT 1.535 1.275 1.705 1.325 ;
        RECT 2.825 0.995 2.995 1.955 ;
        RECT 1.535 1.075 2.825 1.275 ;
        RECT 3.775 0.465 3.945 0.905 ;
        RECT 3.695 0.295 4.025 0.465 ;
        RECT 5.945 0.735 6.115 0.995 ;
        RECT 3.945 0.735 5.945 0.905 ;
        RECT 6.220 0.995 6.390 1.325 ;
        RECT 5.945 0.995 6.220 1.275 ;
        RECT 3.695 1.575 4.025 2.425 ;
        RECT 3.775 0.905 3.945 1.575 ;
        RECT 6.480 1.785 6.560 2.425 ;
        RECT 4.935 1.785 6.480 1.955 ;
        RECT 6.560 0.465 6.730 1.915 ;
        RECT 6.560 1.915 6.810 2.425 ;
        RECT 6.480 0.295 6.810 0.465 ;
        RECT 0.175 1.495 0.345 2.635 ;
        RECT 1.875 1.495 2.045 2.635 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 5.945 2.175 6.115 2.635 ;
      LAYER met1 ;
        RECT 0.455 1.075 0.745 1.120 ;
        RECT 0.455 1.260 0.745 1.305 ;
        RECT 0.455 1.120 1.475 1.260 ;
        RECT 1.475 1.075 1.765 1.305 ;
        RECT 2.765 1.755 3.055 1.800 ;
        RECT 2.765 1.940 3.055 1.985 ;
        RECT 2.765 1.800 4.875 1.940 ;
        RECT 4.875 1.755 5.165 1.985 ;
  END
END tos_cel2i_2

MACRO tos_lat2p_1
  CLASS CORE ;
  FOREIGN tos_lat2p_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.965 1.075 9.570 1.275 ;
        RECT 4.780 0.995 4.950 1.325 ;
        RECT 1.105 0.735 1.275 1.615 ;
        RECT 8.545 1.785 8.715 2.425 ;
        RECT 6.205 1.785 8.545 1.955 ;
      LAYER met1 ;
        RECT 1.045 1.415 1.335 1.460 ;
        RECT 1.335 1.460 3.935 1.600 ;
        RECT 1.045 1.460 1.335 1.645 ;
        RECT 3.935 1.260 4.075 1.600 ;
        RECT 4.795 1.305 4.935 1.800 ;
        RECT 3.935 1.120 4.720 1.260 ;
        RECT 4.720 1.075 5.010 1.305 ;
        RECT 4.795 1.800 6.145 1.940 ;
        RECT 6.145 1.755 6.435 1.985 ;
        RECT 8.485 2.095 8.775 2.140 ;
        RECT 8.775 2.140 9.555 2.280 ;
        RECT 9.415 1.305 9.555 2.140 ;
        RECT 9.340 1.075 9.630 1.305 ;
        RECT 8.485 2.140 8.775 2.325 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.605 1.075 7.935 1.275 ;
        RECT 7.685 0.295 7.855 1.075 ;
        RECT 9.750 1.075 10.080 1.275 ;
        RECT 9.830 0.735 10.000 1.075 ;
        RECT 5.525 0.995 5.695 1.615 ;
      LAYER met1 ;
        RECT 7.625 0.580 7.915 0.625 ;
        RECT 9.415 0.440 9.555 0.780 ;
        RECT 7.625 0.395 7.915 0.580 ;
        RECT 7.915 0.440 9.415 0.580 ;
        RECT 9.415 0.780 9.770 0.920 ;
        RECT 9.770 0.735 10.060 0.965 ;
        RECT 5.465 1.075 5.755 1.120 ;
        RECT 5.465 1.260 5.755 1.305 ;
        RECT 5.465 1.120 7.625 1.260 ;
        RECT 7.625 1.075 7.915 1.305 ;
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
        RECT 10.885 2.255 11.215 2.425 ;
        RECT 10.965 0.465 11.135 2.255 ;
        RECT 10.885 0.295 11.215 0.465 ;
    END
  END D2
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.385 1.575 2.715 2.425 ;
        RECT 2.465 0.805 2.635 1.575 ;
        RECT 2.385 0.295 2.715 0.805 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.500 0.240 ;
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
        RECT -0.190 1.305 11.690 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.500 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 3.225 0.085 3.395 0.545 ;
        RECT 4.995 0.085 5.165 0.545 ;
        RECT 6.385 0.085 6.555 0.545 ;
        RECT 0.000 -0.085 11.500 0.085 ;
        RECT 9.045 0.295 9.650 0.465 ;
        RECT 9.045 0.465 9.570 0.545 ;
        RECT 8.285 0.735 9.045 0.905 ;
        RECT 8.115 0.735 8.285 0.935 ;
        RECT 9.045 0.545 9.215 0.905 ;
        RECT 3.225 1.075 3.750 1.275 ;
        RECT 6.645 1.075 6.975 1.275 ;
        RECT 6.725 0.295 6.895 1.075 ;
        RECT 8.465 1.075 8.795 1.275 ;
        RECT 1.585 0.995 1.755 1.955 ;
        RECT 1.845 2.255 2.175 2.425 ;
        RECT 1.925 0.465 2.095 2.255 ;
        RECT 1.845 0.295 2.175 0.465 ;
        RECT 2.885 0.905 3.055 1.325 ;
        RECT 2.885 0.735 3.920 0.905 ;
        RECT 3.840 1.915 4.170 2.425 ;
        RECT 3.920 0.465 4.090 1.915 ;
        RECT 3.840 0.295 4.170 0.465 ;
        RECT 4.360 2.255 4.690 2.425 ;
        RECT 4.440 0.465 4.610 2.255 ;
        RECT 4.360 0.295 4.690 0.465 ;
        RECT 5.865 0.465 6.035 1.445 ;
        RECT 5.785 0.295 6.115 0.465 ;
        RECT 7.145 1.075 7.205 1.445 ;
        RECT 7.205 0.995 7.375 1.445 ;
        RECT 6.035 1.445 10.310 1.615 ;
        RECT 10.310 0.995 10.480 1.615 ;
        RECT 5.785 2.255 6.115 2.425 ;
        RECT 5.865 1.445 6.035 2.255 ;
        RECT 9.320 2.255 9.650 2.425 ;
        RECT 9.400 1.955 9.570 2.255 ;
        RECT 9.045 1.785 9.570 1.955 ;
        RECT 3.225 1.495 3.395 2.635 ;
        RECT 4.995 2.175 5.165 2.635 ;
        RECT 0.000 2.635 11.500 2.805 ;
        RECT 6.385 2.175 6.555 2.635 ;
      LAYER met1 ;
        RECT 3.860 0.395 4.150 0.440 ;
        RECT 3.860 0.580 4.150 0.625 ;
        RECT 3.860 0.440 6.665 0.580 ;
        RECT 6.665 0.395 6.955 0.625 ;
        RECT 8.055 0.920 8.345 0.965 ;
        RECT 1.865 1.075 2.155 1.120 ;
        RECT 1.865 1.260 2.155 1.305 ;
        RECT 1.865 1.120 3.165 1.260 ;
        RECT 3.165 1.075 3.455 1.305 ;
        RECT 3.240 0.920 3.380 1.075 ;
        RECT 8.985 1.755 9.275 1.985 ;
        RECT 9.060 0.780 9.200 1.755 ;
        RECT 3.240 0.780 9.060 0.920 ;
        RECT 8.055 0.735 8.345 0.780 ;
        RECT 1.600 1.985 1.740 2.140 ;
        RECT 1.525 1.755 1.815 1.985 ;
        RECT 4.380 2.095 4.670 2.140 ;
        RECT 1.600 2.140 7.700 2.280 ;
        RECT 4.380 2.280 4.670 2.325 ;
        RECT 7.840 1.800 8.560 1.940 ;
        RECT 7.700 1.800 7.840 2.280 ;
        RECT 8.560 1.305 8.700 1.940 ;
        RECT 8.485 1.075 8.775 1.305 ;
  END
END tos_lat2p_1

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
        RECT 3.575 1.075 4.165 1.275 ;
        RECT 2.125 1.275 2.295 1.615 ;
        RECT 2.045 1.075 2.375 1.275 ;
      LAYER met1 ;
        RECT 2.065 1.075 2.355 1.305 ;
        RECT 2.140 0.920 2.280 1.075 ;
        RECT 3.515 1.075 3.805 1.305 ;
        RECT 3.590 0.780 3.730 1.075 ;
        RECT 2.140 0.780 3.590 0.920 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.275 1.615 1.785 ;
        RECT 1.365 1.075 1.695 1.275 ;
        RECT 1.445 1.785 3.575 1.955 ;
        RECT 3.745 1.445 4.335 1.615 ;
        RECT 3.575 1.445 3.745 1.955 ;
        RECT 4.505 1.075 4.800 1.275 ;
        RECT 4.335 1.075 4.505 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.145 0.995 3.315 1.615 ;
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
        RECT 0.345 1.575 0.675 2.425 ;
        RECT 0.425 0.805 0.595 1.575 ;
        RECT 0.345 0.295 0.675 0.805 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 1.660 0.465 1.830 0.545 ;
        RECT 1.580 0.295 1.910 0.465 ;
        RECT 1.060 0.085 1.230 0.545 ;
        RECT 4.335 0.085 4.505 0.545 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 3.575 0.465 3.745 0.735 ;
        RECT 3.495 0.295 3.825 0.465 ;
        RECT 3.575 0.735 4.765 0.905 ;
        RECT 4.765 0.465 4.935 0.905 ;
        RECT 4.685 0.295 5.015 0.465 ;
        RECT 0.845 0.735 2.555 0.905 ;
        RECT 2.555 0.465 2.725 1.275 ;
        RECT 2.475 0.295 2.805 0.465 ;
        RECT 0.845 0.905 1.015 1.325 ;
        RECT 1.580 2.255 1.910 2.425 ;
        RECT 1.660 2.175 1.830 2.255 ;
        RECT 2.475 2.255 2.805 2.425 ;
        RECT 2.555 2.125 2.725 2.255 ;
        RECT 3.495 2.255 3.915 2.425 ;
        RECT 3.575 2.175 3.915 2.255 ;
        RECT 3.915 1.955 4.085 2.425 ;
        RECT 4.685 1.785 4.935 2.425 ;
        RECT 4.935 1.915 5.015 2.425 ;
        RECT 3.915 1.785 4.685 1.955 ;
        RECT 1.060 1.495 1.230 2.635 ;
        RECT 0.000 2.635 5.520 2.805 ;
        RECT 4.335 2.175 4.505 2.635 ;
      LAYER met1 ;
        RECT 2.495 2.095 2.785 2.325 ;
        RECT 2.570 1.305 2.710 2.095 ;
        RECT 2.495 1.075 2.785 1.305 ;
  END
END tos_maj3_1

MACRO tos_maj3_2
  CLASS CORE ;
  FOREIGN tos_maj3_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.255 1.075 4.845 1.275 ;
        RECT 2.805 1.275 2.975 1.615 ;
        RECT 2.725 1.075 3.055 1.275 ;
      LAYER met1 ;
        RECT 2.745 1.075 3.035 1.305 ;
        RECT 2.820 0.920 2.960 1.075 ;
        RECT 4.195 1.075 4.485 1.305 ;
        RECT 4.270 0.780 4.410 1.075 ;
        RECT 2.820 0.780 4.270 0.920 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.125 1.275 2.295 1.785 ;
        RECT 2.045 1.075 2.375 1.275 ;
        RECT 2.125 1.785 4.255 1.955 ;
        RECT 4.425 1.445 5.015 1.615 ;
        RECT 4.255 1.445 4.425 1.955 ;
        RECT 5.185 1.075 5.480 1.275 ;
        RECT 5.015 1.075 5.185 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.995 3.995 1.615 ;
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
        RECT 0.345 0.735 1.025 0.905 ;
        RECT 1.275 0.295 1.355 0.805 ;
        RECT 1.025 0.295 1.275 0.905 ;
        RECT 0.175 0.735 0.345 1.785 ;
        RECT 1.025 1.575 1.355 2.425 ;
        RECT 0.175 1.785 1.025 1.955 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 2.340 0.465 2.510 0.545 ;
        RECT 2.260 0.295 2.590 0.465 ;
        RECT 0.175 0.085 0.345 0.545 ;
        RECT 1.740 0.085 1.910 0.545 ;
        RECT 5.015 0.085 5.185 0.545 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 4.255 0.465 4.425 0.735 ;
        RECT 4.175 0.295 4.505 0.465 ;
        RECT 4.255 0.735 5.445 0.905 ;
        RECT 5.445 0.465 5.615 0.905 ;
        RECT 5.365 0.295 5.695 0.465 ;
        RECT 1.525 0.735 3.235 0.905 ;
        RECT 3.235 0.465 3.405 1.275 ;
        RECT 3.155 0.295 3.485 0.465 ;
        RECT 0.515 1.075 1.525 1.275 ;
        RECT 1.525 0.905 1.695 1.325 ;
        RECT 2.260 2.255 2.590 2.425 ;
        RECT 2.340 2.175 2.510 2.255 ;
        RECT 3.155 2.255 3.485 2.425 ;
        RECT 3.235 2.125 3.405 2.255 ;
        RECT 4.175 2.255 4.595 2.425 ;
        RECT 4.255 2.175 4.595 2.255 ;
        RECT 4.595 1.955 4.765 2.425 ;
        RECT 5.365 1.785 5.615 2.425 ;
        RECT 5.615 1.915 5.695 2.425 ;
        RECT 4.595 1.785 5.365 1.955 ;
        RECT 0.175 2.175 0.345 2.635 ;
        RECT 1.740 1.495 1.910 2.635 ;
        RECT 0.000 2.635 5.980 2.805 ;
        RECT 5.015 2.175 5.185 2.635 ;
      LAYER met1 ;
        RECT 3.175 2.095 3.465 2.325 ;
        RECT 3.250 1.305 3.390 2.095 ;
        RECT 3.175 1.075 3.465 1.305 ;
  END
END tos_maj3_2

END LIBRARY
