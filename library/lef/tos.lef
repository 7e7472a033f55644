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

MACRO tos_sff_1
  CLASS CORE ;
  FOREIGN tos_sff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CAPTURE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.650 1.075 15.980 1.275 ;
        RECT 18.105 1.275 18.275 1.615 ;
        RECT 18.025 1.075 19.050 1.275 ;
        RECT 20.235 1.075 20.405 1.615 ;
        RECT 20.655 1.615 20.825 1.955 ;
        RECT 20.405 1.445 20.825 1.615 ;
      LAYER met1 ;
        RECT 15.670 1.075 15.960 1.120 ;
        RECT 15.670 1.260 15.960 1.305 ;
        RECT 15.670 1.120 18.045 1.260 ;
        RECT 18.045 1.075 18.335 1.305 ;
        RECT 18.820 1.075 19.110 1.120 ;
        RECT 18.820 1.260 19.110 1.305 ;
        RECT 18.820 1.120 20.175 1.260 ;
        RECT 20.175 1.075 20.465 1.305 ;
    END
  END CAPTURE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.915 1.075 4.505 1.275 ;
        RECT 1.615 0.995 1.785 1.955 ;
        RECT 3.235 1.445 3.405 1.785 ;
        RECT 3.235 1.785 3.745 1.955 ;
        RECT 6.465 1.075 6.795 1.275 ;
        RECT 6.545 0.905 6.715 1.075 ;
        RECT 7.485 1.445 7.905 1.615 ;
        RECT 7.315 1.445 7.485 1.955 ;
        RECT 7.735 0.735 7.905 1.445 ;
        RECT 6.545 0.735 7.735 0.905 ;
      LAYER met1 ;
        RECT 4.275 1.075 4.565 1.120 ;
        RECT 4.275 1.120 6.485 1.260 ;
        RECT 6.485 1.075 6.775 1.305 ;
        RECT 1.555 1.755 1.845 1.800 ;
        RECT 3.515 1.755 3.805 1.800 ;
        RECT 1.555 1.940 1.845 1.985 ;
        RECT 3.515 1.940 3.805 1.985 ;
        RECT 1.555 1.800 4.350 1.940 ;
        RECT 4.350 1.305 4.490 1.940 ;
        RECT 4.275 1.260 4.565 1.305 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.725 2.255 3.055 2.425 ;
        RECT 2.805 0.465 2.975 2.255 ;
        RECT 2.725 0.295 3.055 0.465 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 1.575 0.675 2.425 ;
        RECT 0.425 0.805 0.595 1.575 ;
        RECT 0.345 0.295 0.675 0.805 ;
    END
  END Q
  PIN SCA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.035 1.075 14.365 1.275 ;
        RECT 14.115 0.735 14.285 1.075 ;
        RECT 17.020 0.735 17.190 1.325 ;
        RECT 19.805 1.445 19.975 1.955 ;
      LAYER met1 ;
        RECT 14.055 0.735 14.345 0.780 ;
        RECT 14.055 0.920 14.345 0.965 ;
        RECT 16.960 0.920 17.250 0.965 ;
        RECT 18.475 0.780 18.615 1.460 ;
        RECT 14.055 0.780 18.475 0.920 ;
        RECT 16.960 0.735 17.250 0.780 ;
        RECT 18.475 1.460 19.745 1.600 ;
        RECT 19.745 1.415 20.035 1.645 ;
    END
  END SCA
  PIN SCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.785 1.075 23.115 1.275 ;
        RECT 22.865 0.735 23.035 1.075 ;
        RECT 23.875 1.445 26.900 1.615 ;
        RECT 23.705 1.445 23.875 1.955 ;
        RECT 27.070 1.075 27.175 1.325 ;
        RECT 27.175 0.995 27.345 1.325 ;
        RECT 26.900 1.075 27.070 1.615 ;
      LAYER met1 ;
        RECT 22.880 1.305 23.020 1.800 ;
        RECT 22.805 1.075 23.095 1.305 ;
        RECT 22.880 1.800 23.645 1.940 ;
        RECT 23.645 1.755 23.935 1.985 ;
    END
  END SCB
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.425 1.075 13.685 1.275 ;
        RECT 13.425 1.275 13.595 2.175 ;
        RECT 13.425 2.175 13.855 2.255 ;
        RECT 13.425 2.255 13.935 2.425 ;
        RECT 13.685 0.465 13.855 1.275 ;
        RECT 13.605 0.295 13.935 0.465 ;
    END
  END SI
  PIN SO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 26.265 0.465 26.435 0.905 ;
        RECT 26.185 0.295 26.515 0.465 ;
        RECT 26.185 2.255 26.515 2.425 ;
        RECT 26.265 2.125 26.435 2.255 ;
      LAYER met1 ;
        RECT 26.205 2.095 26.495 2.325 ;
        RECT 26.280 0.625 26.420 2.095 ;
        RECT 26.205 0.395 26.495 0.625 ;
    END
  END SO
  PIN UPDATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.340 1.075 11.510 1.445 ;
        RECT 10.920 1.075 11.340 1.275 ;
        RECT 11.000 0.735 11.170 1.075 ;
        RECT 11.340 1.445 12.665 1.615 ;
        RECT 12.665 0.995 12.835 1.615 ;
        RECT 8.155 1.445 8.325 1.955 ;
        RECT 8.325 1.785 9.790 1.955 ;
      LAYER met1 ;
        RECT 10.065 0.780 10.940 0.920 ;
        RECT 10.940 0.735 11.230 0.965 ;
        RECT 9.560 1.755 9.850 1.800 ;
        RECT 9.850 1.800 10.205 1.940 ;
        RECT 10.065 0.920 10.205 1.800 ;
        RECT 9.560 1.800 9.850 1.985 ;
    END
  END UPDATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 28.060 0.240 ;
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
        RECT -0.190 1.305 28.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 28.060 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 4.335 0.465 4.505 0.595 ;
        RECT 3.575 0.465 4.335 0.545 ;
        RECT 3.495 0.295 4.505 0.465 ;
        RECT 8.155 0.465 8.325 0.595 ;
        RECT 6.975 0.465 8.155 0.545 ;
        RECT 6.895 0.295 8.325 0.465 ;
        RECT 25.415 0.465 25.585 0.595 ;
        RECT 25.335 0.295 25.665 0.465 ;
        RECT 5.105 0.085 5.275 0.545 ;
        RECT 9.190 0.085 9.360 0.545 ;
        RECT 11.975 0.085 12.145 0.545 ;
        RECT 17.375 0.085 17.545 0.545 ;
        RECT 21.575 0.085 21.745 0.545 ;
        RECT 24.985 0.085 25.155 0.545 ;
        RECT 26.900 0.085 27.070 0.545 ;
        RECT 0.000 -0.085 28.060 0.085 ;
        RECT 1.185 0.085 1.355 0.885 ;
        RECT 8.835 1.075 9.360 1.275 ;
        RECT 9.360 0.735 9.620 0.905 ;
        RECT 9.190 0.735 9.360 1.075 ;
        RECT 9.790 0.295 10.300 0.465 ;
        RECT 9.790 0.465 10.220 0.545 ;
        RECT 9.620 0.295 9.790 0.905 ;
        RECT 9.540 1.075 10.570 1.275 ;
        RECT 10.570 0.465 10.740 1.275 ;
        RECT 10.490 0.295 10.820 0.465 ;
        RECT 11.680 1.075 11.975 1.275 ;
        RECT 11.975 0.735 12.145 1.275 ;
        RECT 20.995 0.295 21.165 0.735 ;
        RECT 19.310 0.465 20.995 0.545 ;
        RECT 19.230 0.295 20.995 0.465 ;
        RECT 21.575 0.905 21.745 1.275 ;
        RECT 21.745 1.075 22.040 1.275 ;
        RECT 20.995 0.735 21.745 0.905 ;
        RECT 23.625 1.075 24.305 1.275 ;
        RECT 24.485 1.075 24.815 1.275 ;
        RECT 0.845 0.995 1.015 1.785 ;
        RECT 0.845 1.785 1.355 1.955 ;
        RECT 3.995 1.615 4.165 1.955 ;
        RECT 3.575 1.275 3.745 1.615 ;
        RECT 3.745 1.445 4.935 1.615 ;
        RECT 3.155 1.075 3.745 1.275 ;
        RECT 6.715 1.445 6.975 1.615 ;
        RECT 6.545 1.445 6.715 1.785 ;
        RECT 6.545 1.785 7.145 1.955 ;
        RECT 7.145 1.075 7.565 1.275 ;
        RECT 6.975 1.075 7.145 1.615 ;
        RECT 14.115 1.445 14.285 1.955 ;
        RECT 15.730 1.445 15.900 1.955 ;
        RECT 19.310 1.075 20.055 1.275 ;
        RECT 19.310 1.275 19.480 1.955 ;
        RECT 1.955 1.915 2.285 2.425 ;
        RECT 2.035 0.465 2.205 1.915 ;
        RECT 1.955 0.295 2.285 0.465 ;
        RECT 3.495 2.255 4.335 2.425 ;
        RECT 3.575 2.175 4.335 2.255 ;
        RECT 4.505 1.785 5.105 1.955 ;
        RECT 4.335 1.785 4.505 2.425 ;
        RECT 5.275 1.445 5.615 1.615 ;
        RECT 5.445 1.275 5.615 1.445 ;
        RECT 5.105 1.445 5.275 1.955 ;
        RECT 5.365 1.075 5.695 1.275 ;
        RECT 4.685 1.075 5.015 1.275 ;
        RECT 4.765 0.905 4.935 1.075 ;
        RECT 5.785 1.915 6.115 2.425 ;
        RECT 5.865 0.735 6.035 1.915 ;
        RECT 4.765 0.735 5.865 0.905 ;
        RECT 5.615 0.295 6.115 0.465 ;
        RECT 5.615 0.465 6.035 0.545 ;
        RECT 5.445 0.295 5.615 0.735 ;
        RECT 6.545 2.125 6.715 2.255 ;
        RECT 6.715 2.175 7.145 2.255 ;
        RECT 6.545 2.255 7.225 2.425 ;
        RECT 9.970 1.915 10.300 2.425 ;
        RECT 10.490 2.255 10.820 2.425 ;
        RECT 10.570 1.785 10.740 2.255 ;
        RECT 8.495 1.075 8.665 1.615 ;
        RECT 8.075 1.075 8.495 1.275 ;
        RECT 11.000 1.445 11.170 1.785 ;
        RECT 8.665 1.445 11.000 1.615 ;
        RECT 11.000 1.785 13.005 1.955 ;
        RECT 12.925 2.255 13.255 2.425 ;
        RECT 13.005 0.465 13.175 2.255 ;
        RECT 12.925 0.295 13.255 0.465 ;
        RECT 14.705 1.445 15.125 1.615 ;
        RECT 14.535 0.465 14.705 2.255 ;
        RECT 14.455 0.295 14.785 0.465 ;
        RECT 14.455 2.255 14.785 2.425 ;
        RECT 14.955 2.125 15.125 2.175 ;
        RECT 14.955 2.175 15.480 2.255 ;
        RECT 14.955 2.255 15.560 2.425 ;
        RECT 15.310 0.465 15.480 2.175 ;
        RECT 15.230 0.295 15.560 0.465 ;
        RECT 16.080 2.255 16.410 2.425 ;
        RECT 16.160 0.465 16.330 2.255 ;
        RECT 16.080 0.295 16.410 0.465 ;
        RECT 16.580 2.125 16.850 2.255 ;
        RECT 16.580 2.255 16.930 2.425 ;
        RECT 16.680 0.465 16.850 2.125 ;
        RECT 16.600 0.295 16.930 0.465 ;
        RECT 18.880 0.295 19.050 0.905 ;
        RECT 18.105 0.295 18.880 0.545 ;
        RECT 20.575 1.075 20.905 1.275 ;
        RECT 20.655 0.735 20.825 1.075 ;
        RECT 19.050 0.735 20.655 0.905 ;
        RECT 18.105 1.785 18.275 2.175 ;
        RECT 17.020 1.785 18.105 1.955 ;
        RECT 18.105 2.175 18.630 2.255 ;
        RECT 18.105 2.255 18.710 2.425 ;
        RECT 17.375 0.735 18.105 0.905 ;
        RECT 17.375 0.905 17.545 1.785 ;
        RECT 18.105 0.545 18.275 0.905 ;
        RECT 18.880 1.785 19.050 2.175 ;
        RECT 18.880 2.175 20.655 2.425 ;
        RECT 20.655 2.125 20.825 2.425 ;
        RECT 21.155 1.275 21.325 1.445 ;
        RECT 21.075 1.075 21.405 1.275 ;
        RECT 22.130 2.255 22.460 2.425 ;
        RECT 22.210 1.955 22.380 2.255 ;
        RECT 21.790 1.615 21.960 1.955 ;
        RECT 21.960 1.785 22.380 1.955 ;
        RECT 21.155 1.445 22.210 1.615 ;
        RECT 22.210 0.465 22.380 1.615 ;
        RECT 22.130 0.295 22.460 0.465 ;
        RECT 22.865 1.445 23.035 2.425 ;
        RECT 24.985 0.735 25.155 1.275 ;
        RECT 25.155 1.075 26.730 1.275 ;
        RECT 23.285 0.465 23.455 0.905 ;
        RECT 23.455 0.735 24.985 0.905 ;
        RECT 23.205 0.295 23.535 0.465 ;
        RECT 23.205 2.255 23.535 2.425 ;
        RECT 23.285 0.905 23.455 2.255 ;
        RECT 25.335 2.255 25.665 2.425 ;
        RECT 25.415 2.125 25.585 2.255 ;
        RECT 24.135 1.785 27.515 1.955 ;
        RECT 27.435 2.255 27.765 2.425 ;
        RECT 27.515 0.465 27.685 2.255 ;
        RECT 27.435 0.295 27.765 0.465 ;
        RECT 1.185 2.175 1.355 2.635 ;
        RECT 5.105 2.175 5.275 2.635 ;
        RECT 9.190 2.175 9.360 2.635 ;
        RECT 11.975 2.175 12.145 2.635 ;
        RECT 17.375 2.175 17.545 2.635 ;
        RECT 21.575 2.175 21.745 2.635 ;
        RECT 24.985 2.175 25.155 2.635 ;
        RECT 0.000 2.635 28.060 2.805 ;
        RECT 26.900 2.175 27.070 2.635 ;
      LAYER met1 ;
        RECT 1.975 1.075 2.265 1.120 ;
        RECT 1.975 1.260 2.265 1.305 ;
        RECT 1.975 1.120 3.175 1.260 ;
        RECT 3.175 1.075 3.465 1.305 ;
        RECT 4.275 0.580 4.565 0.625 ;
        RECT 5.385 1.415 5.675 1.460 ;
        RECT 5.675 1.460 6.990 1.600 ;
        RECT 6.990 0.440 7.130 1.600 ;
        RECT 4.275 0.395 4.565 0.580 ;
        RECT 4.565 0.440 6.990 0.580 ;
        RECT 5.385 1.460 5.675 1.645 ;
        RECT 4.780 1.645 4.920 1.800 ;
        RECT 4.705 1.415 4.995 1.645 ;
        RECT 4.780 1.800 6.915 1.940 ;
        RECT 6.915 1.755 7.205 1.985 ;
        RECT 10.510 1.755 10.800 1.985 ;
        RECT 10.585 1.305 10.725 1.755 ;
        RECT 10.510 1.075 10.800 1.305 ;
        RECT 15.670 1.755 15.960 1.800 ;
        RECT 15.670 1.940 15.960 1.985 ;
        RECT 15.670 1.800 16.960 1.940 ;
        RECT 16.960 1.755 17.250 1.985 ;
        RECT 14.895 1.415 15.185 1.460 ;
        RECT 14.895 1.600 15.185 1.645 ;
        RECT 16.100 1.600 16.390 1.645 ;
        RECT 17.390 1.460 17.530 1.800 ;
        RECT 14.895 1.460 17.390 1.600 ;
        RECT 16.100 1.415 16.390 1.460 ;
        RECT 17.390 1.800 18.820 1.940 ;
        RECT 18.820 1.755 19.110 1.985 ;
        RECT 9.560 1.075 9.850 1.305 ;
        RECT 9.635 0.780 9.775 1.075 ;
        RECT 8.510 0.625 8.650 0.920 ;
        RECT 8.650 0.780 9.635 0.920 ;
        RECT 8.095 0.395 8.385 0.625 ;
        RECT 8.385 0.440 8.650 0.625 ;
        RECT 1.200 1.985 1.340 2.140 ;
        RECT 1.125 1.755 1.415 1.985 ;
        RECT 6.485 2.095 6.775 2.140 ;
        RECT 6.485 2.280 6.775 2.325 ;
        RECT 1.200 2.140 7.750 2.280 ;
        RECT 7.890 1.800 8.510 1.940 ;
        RECT 7.750 1.800 7.890 2.280 ;
        RECT 8.510 0.920 8.650 1.940 ;
        RECT 9.205 1.305 9.345 2.140 ;
        RECT 9.130 1.075 9.420 1.305 ;
        RECT 9.990 2.095 10.280 2.140 ;
        RECT 9.990 2.280 10.280 2.325 ;
        RECT 9.205 2.140 14.895 2.280 ;
        RECT 14.895 2.095 15.185 2.325 ;
        RECT 14.055 1.940 14.345 1.985 ;
        RECT 15.325 1.800 15.465 2.140 ;
        RECT 14.055 1.755 14.345 1.940 ;
        RECT 14.345 1.800 15.325 1.940 ;
        RECT 16.520 2.095 16.810 2.140 ;
        RECT 16.520 2.280 16.810 2.325 ;
        RECT 15.325 2.140 19.325 2.280 ;
        RECT 19.325 1.985 19.465 2.280 ;
        RECT 19.250 1.755 19.540 1.985 ;
        RECT 21.150 1.800 21.730 1.940 ;
        RECT 21.590 1.305 21.730 1.800 ;
        RECT 21.515 1.075 21.805 1.305 ;
        RECT 20.885 2.095 21.150 2.280 ;
        RECT 21.010 1.800 21.150 2.095 ;
        RECT 20.595 2.095 20.885 2.325 ;
        RECT 22.805 2.095 23.095 2.140 ;
        RECT 23.095 2.140 24.150 2.280 ;
        RECT 22.805 2.140 23.095 2.325 ;
        RECT 24.150 1.985 24.290 2.280 ;
        RECT 24.075 1.755 24.365 1.985 ;
        RECT 24.150 1.305 24.290 1.755 ;
        RECT 24.075 1.075 24.365 1.305 ;
        RECT 11.915 0.735 12.205 0.965 ;
        RECT 11.990 0.580 12.130 0.735 ;
        RECT 24.505 1.075 24.795 1.305 ;
        RECT 24.580 0.580 24.720 1.075 ;
        RECT 25.355 2.095 25.645 2.325 ;
        RECT 25.430 0.625 25.570 2.095 ;
        RECT 11.990 0.440 25.355 0.580 ;
        RECT 25.355 0.395 25.645 0.625 ;
  END
END tos_sff_1

END LIBRARY
