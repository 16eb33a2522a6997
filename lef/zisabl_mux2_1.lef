VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_1
  CLASS CORE ;
  FOREIGN zisabl_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.620 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.900 12.275 1.230 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.900 13.195 1.230 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.900 11.355 1.230 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.945 0.900 14.115 1.230 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.255 2.155 1.955 ;
        RECT 7.505 1.255 7.675 1.955 ;
        RECT 19.925 0.900 20.095 1.955 ;
        RECT 20.845 0.900 21.015 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 19.865 1.755 20.155 1.985 ;
        RECT 20.785 1.755 21.075 1.985 ;
        RECT 0.070 1.800 20.930 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.900 15.495 1.230 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.245 0.900 16.415 1.230 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 21.620 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 21.620 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 21.810 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 21.620 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.415 1.235 2.115 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.415 8.595 2.115 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.105 0.580 1.585 ;
      RECT 1.405 0.900 1.575 1.275 ;
      RECT 1.645 0.000 1.815 0.745 ;
      RECT 1.645 1.785 1.815 2.720 ;
      RECT 2.325 0.415 2.495 2.115 ;
      RECT 2.705 0.900 2.875 1.615 ;
      RECT 3.045 0.415 3.215 0.935 ;
      RECT 3.045 1.785 3.215 2.720 ;
      RECT 4.390 1.105 4.560 1.615 ;
      RECT 4.390 1.105 5.270 1.275 ;
      RECT 6.445 0.415 6.615 0.935 ;
      RECT 6.445 1.785 6.615 2.720 ;
      RECT 6.785 0.900 6.955 1.615 ;
      RECT 7.165 0.415 7.335 2.115 ;
      RECT 7.845 0.000 8.015 0.745 ;
      RECT 7.845 1.785 8.015 2.720 ;
      RECT 8.085 0.900 8.255 1.275 ;
      RECT 9.080 1.105 9.250 1.585 ;
      RECT 9.295 1.785 9.465 2.720 ;
      RECT 9.295 0.415 9.465 0.745 ;
      RECT 9.635 0.000 9.805 1.275 ;
      RECT 10.015 0.415 10.185 0.935 ;
      RECT 10.845 0.415 11.015 2.295 ;
      RECT 11.425 0.415 11.595 0.745 ;
      RECT 12.445 0.415 12.615 1.615 ;
      RECT 13.365 0.415 13.535 0.935 ;
      RECT 14.285 0.415 14.455 2.295 ;
      RECT 14.985 0.415 15.155 2.295 ;
      RECT 15.665 0.415 15.835 2.295 ;
      RECT 16.585 0.415 16.755 1.615 ;
      RECT 17.145 0.415 17.315 0.935 ;
      RECT 17.525 0.000 17.695 1.275 ;
      RECT 17.865 0.415 18.035 0.745 ;
      RECT 18.425 0.415 18.595 0.745 ;
      RECT 18.640 1.255 18.810 2.720 ;
      RECT 18.855 0.415 19.025 0.935 ;
      RECT 19.545 0.415 19.715 2.295 ;
      RECT 20.265 0.000 20.435 1.275 ;
      RECT 21.225 0.415 21.395 2.295 ;
      RECT 0.000 -0.085 21.620 0.085 ;
      RECT 0.000 2.635 21.620 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.645 1.415 2.935 1.645 ;
      RECT 2.985 0.735 3.275 0.965 ;
      RECT 4.760 1.120 4.900 1.600 ;
      RECT 4.330 1.415 4.620 1.645 ;
      RECT 5.040 1.075 5.330 1.305 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 6.385 0.735 6.675 0.965 ;
      RECT 6.725 1.415 7.015 1.645 ;
      RECT 7.105 1.075 7.395 1.305 ;
      RECT 8.025 1.075 8.315 1.305 ;
      RECT 9.020 1.075 9.310 1.305 ;
      RECT 9.235 0.395 9.525 0.625 ;
      RECT 9.575 1.075 9.865 1.305 ;
      RECT 9.955 0.735 10.245 0.965 ;
      RECT 10.785 2.095 11.075 2.325 ;
      RECT 11.365 0.395 11.655 0.625 ;
      RECT 12.385 1.415 12.675 1.645 ;
      RECT 13.305 0.735 13.595 0.965 ;
      RECT 14.225 2.095 14.515 2.325 ;
      RECT 14.300 0.440 14.440 0.920 ;
      RECT 13.840 0.720 14.160 0.980 ;
      RECT 14.580 0.380 14.900 0.640 ;
      RECT 14.925 2.095 15.215 2.325 ;
      RECT 15.605 2.095 15.895 2.325 ;
      RECT 16.525 1.415 16.815 1.645 ;
      RECT 17.085 0.735 17.375 0.965 ;
      RECT 17.465 1.075 17.755 1.305 ;
      RECT 17.805 0.395 18.095 0.625 ;
      RECT 18.365 0.395 18.655 0.625 ;
      RECT 18.795 0.735 19.085 0.965 ;
      RECT 19.485 2.095 19.775 2.325 ;
      RECT 20.205 1.075 20.495 1.305 ;
      RECT 21.165 2.095 21.455 2.325 ;
      RECT 0.495 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 14.370 0.780 18.940 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.165 1.260 ;
      RECT 5.225 0.440 14.370 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 14.740 0.440 18.510 0.580 ;
      RECT 5.595 0.780 14.000 0.920 ;
      RECT 9.720 1.120 20.350 1.260 ;
      RECT 10.930 2.140 15.070 2.280 ;
      RECT 12.530 1.460 16.670 1.600 ;
      RECT 15.750 2.140 21.310 2.280 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
      RECT 13.840 0.720 14.160 0.980 ;
      RECT 14.580 0.380 14.900 0.640 ;
      RECT 14.000 0.780 14.440 0.920 ;
      RECT 14.300 0.440 14.440 0.920 ;
      RECT 14.300 0.440 14.740 0.580 ;
  END
END zisabl_mux2_1

END LIBRARY
