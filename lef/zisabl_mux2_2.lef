VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_2
  CLASS CORE ;
  FOREIGN zisabl_mux2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 26.220 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.900 14.575 1.230 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.900 15.495 1.230 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.485 0.900 13.655 1.230 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.245 0.900 16.415 1.230 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.255 3.075 1.955 ;
        RECT 5.025 1.255 5.195 1.955 ;
        RECT 6.765 1.255 6.935 1.955 ;
        RECT 8.885 1.255 9.055 1.955 ;
        RECT 17.165 1.255 17.335 1.955 ;
        RECT 19.005 1.255 19.175 1.955 ;
        RECT 20.385 1.255 20.555 1.955 ;
        RECT 22.685 0.900 22.855 1.955 ;
        RECT 23.605 0.900 23.775 1.955 ;
        RECT 25.445 1.255 25.615 1.955 ;
      LAYER met1 ;
        RECT 2.845 1.755 3.135 1.985 ;
        RECT 4.965 1.755 5.255 1.985 ;
        RECT 6.705 1.755 6.995 1.985 ;
        RECT 8.825 1.755 9.115 1.985 ;
        RECT 17.105 1.755 17.395 1.985 ;
        RECT 18.945 1.755 19.235 1.985 ;
        RECT 20.325 1.755 20.615 1.985 ;
        RECT 22.625 1.755 22.915 1.985 ;
        RECT 23.545 1.755 23.835 1.985 ;
        RECT 25.385 1.755 25.675 1.985 ;
        RECT 0.070 1.800 25.530 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 21.765 0.900 21.935 1.230 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.525 0.900 24.695 1.230 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 26.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 26.220 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 26.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 26.220 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 1.785 0.795 2.295 ;
        RECT 1.985 0.415 2.155 2.295 ;
      LAYER met1 ;
        RECT 0.565 2.095 0.855 2.325 ;
        RECT 1.925 2.095 2.215 2.325 ;
        RECT 0.710 2.140 2.070 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.415 9.975 2.295 ;
        RECT 11.165 1.785 11.335 2.295 ;
      LAYER met1 ;
        RECT 9.745 2.095 10.035 2.325 ;
        RECT 11.105 2.095 11.395 2.325 ;
        RECT 9.890 2.140 11.250 2.280 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.105 0.580 1.585 ;
      RECT 0.950 1.105 1.120 1.585 ;
      RECT 1.165 0.000 1.335 0.745 ;
      RECT 1.165 1.785 1.335 2.720 ;
      RECT 1.475 0.900 1.645 1.275 ;
      RECT 2.325 0.900 2.495 1.275 ;
      RECT 2.565 0.000 2.735 0.745 ;
      RECT 2.565 1.785 2.735 2.720 ;
      RECT 3.245 0.415 3.415 2.115 ;
      RECT 3.625 0.900 3.795 1.615 ;
      RECT 3.965 0.415 4.135 0.935 ;
      RECT 3.965 1.785 4.135 2.720 ;
      RECT 4.305 0.900 4.475 1.615 ;
      RECT 4.685 0.415 4.855 2.115 ;
      RECT 5.365 1.785 5.535 2.720 ;
      RECT 5.540 1.105 5.710 1.615 ;
      RECT 5.540 1.105 6.420 1.275 ;
      RECT 6.425 1.785 6.595 2.720 ;
      RECT 7.105 0.415 7.275 2.115 ;
      RECT 7.485 0.900 7.655 1.615 ;
      RECT 7.825 0.415 7.995 0.935 ;
      RECT 7.825 1.785 7.995 2.720 ;
      RECT 8.165 0.900 8.335 1.615 ;
      RECT 8.545 0.415 8.715 2.115 ;
      RECT 9.225 0.000 9.395 0.745 ;
      RECT 9.225 1.785 9.395 2.720 ;
      RECT 9.465 0.900 9.635 1.275 ;
      RECT 10.315 0.900 10.485 1.275 ;
      RECT 10.625 0.000 10.795 0.745 ;
      RECT 10.625 1.785 10.795 2.720 ;
      RECT 10.840 1.105 11.010 1.585 ;
      RECT 11.380 1.105 11.550 1.585 ;
      RECT 11.595 1.785 11.765 2.720 ;
      RECT 11.760 0.415 11.930 0.935 ;
      RECT 12.140 0.000 12.310 1.275 ;
      RECT 12.480 0.415 12.650 0.745 ;
      RECT 13.145 0.415 13.315 2.295 ;
      RECT 13.725 0.415 13.895 0.745 ;
      RECT 14.745 0.415 14.915 1.615 ;
      RECT 15.665 0.415 15.835 0.935 ;
      RECT 16.585 0.415 16.755 2.295 ;
      RECT 17.505 1.785 17.675 2.720 ;
      RECT 17.860 0.415 18.030 0.745 ;
      RECT 18.200 0.000 18.370 1.275 ;
      RECT 18.580 0.415 18.750 0.935 ;
      RECT 18.580 1.785 18.750 2.720 ;
      RECT 19.345 0.415 19.515 2.115 ;
      RECT 19.685 1.255 19.855 2.720 ;
      RECT 20.025 0.415 20.195 2.115 ;
      RECT 20.725 1.785 20.895 2.720 ;
      RECT 21.425 0.415 21.595 2.295 ;
      RECT 22.005 0.415 22.175 0.745 ;
      RECT 23.025 0.000 23.195 1.275 ;
      RECT 23.845 0.415 24.015 0.745 ;
      RECT 24.865 0.415 25.035 2.115 ;
      RECT 25.785 1.785 25.955 2.720 ;
      RECT 0.000 -0.085 26.220 0.085 ;
      RECT 0.000 2.635 26.220 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 0.890 1.075 1.180 1.305 ;
      RECT 1.415 1.075 1.705 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 3.185 1.075 3.475 1.305 ;
      RECT 3.565 1.415 3.855 1.645 ;
      RECT 3.905 0.735 4.195 0.965 ;
      RECT 4.245 1.415 4.535 1.645 ;
      RECT 4.625 1.075 4.915 1.305 ;
      RECT 5.910 1.120 6.050 1.600 ;
      RECT 5.480 1.415 5.770 1.645 ;
      RECT 6.190 1.075 6.480 1.305 ;
      RECT 6.305 0.440 6.445 0.920 ;
      RECT 5.845 0.380 6.165 0.640 ;
      RECT 6.585 0.720 6.905 0.980 ;
      RECT 7.045 1.075 7.335 1.305 ;
      RECT 7.425 1.415 7.715 1.645 ;
      RECT 7.765 0.735 8.055 0.965 ;
      RECT 8.105 1.415 8.395 1.645 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 9.405 1.075 9.695 1.305 ;
      RECT 10.255 1.075 10.545 1.305 ;
      RECT 10.780 1.075 11.070 1.305 ;
      RECT 11.320 1.075 11.610 1.305 ;
      RECT 11.700 0.735 11.990 0.965 ;
      RECT 12.080 1.075 12.370 1.305 ;
      RECT 12.420 0.395 12.710 0.625 ;
      RECT 13.085 2.095 13.375 2.325 ;
      RECT 13.665 0.395 13.955 0.625 ;
      RECT 14.685 1.415 14.975 1.645 ;
      RECT 15.605 0.735 15.895 0.965 ;
      RECT 16.525 2.095 16.815 2.325 ;
      RECT 17.520 0.440 17.660 0.920 ;
      RECT 17.060 0.720 17.380 0.980 ;
      RECT 17.800 0.380 18.120 0.640 ;
      RECT 18.140 1.075 18.430 1.305 ;
      RECT 18.520 0.735 18.810 0.965 ;
      RECT 19.285 0.395 19.575 0.625 ;
      RECT 19.965 0.735 20.255 0.965 ;
      RECT 21.365 2.095 21.655 2.325 ;
      RECT 21.945 0.395 22.235 0.625 ;
      RECT 22.965 1.075 23.255 1.305 ;
      RECT 23.785 0.395 24.075 0.625 ;
      RECT 24.805 1.415 25.095 1.645 ;
      RECT 0.495 1.120 5.980 1.260 ;
      RECT 3.710 1.460 5.625 1.600 ;
      RECT 0.070 0.780 6.375 0.920 ;
      RECT 17.590 0.780 20.110 0.920 ;
      RECT 5.980 1.460 8.250 1.600 ;
      RECT 6.335 1.120 11.465 1.260 ;
      RECT 6.375 0.440 17.590 0.580 ;
      RECT 0.070 0.440 6.005 0.580 ;
      RECT 17.945 0.440 19.430 0.580 ;
      RECT 6.745 0.780 17.220 0.920 ;
      RECT 12.225 1.120 23.110 1.260 ;
      RECT 13.230 2.140 21.510 2.280 ;
      RECT 14.830 1.460 24.950 1.600 ;
      RECT 22.090 0.440 23.930 0.580 ;
    LAYER met2 ;
      RECT 5.845 0.380 6.165 0.640 ;
      RECT 6.585 0.720 6.905 0.980 ;
      RECT 6.005 0.440 6.445 0.580 ;
      RECT 6.305 0.440 6.445 0.920 ;
      RECT 6.305 0.780 6.745 0.920 ;
      RECT 17.060 0.720 17.380 0.980 ;
      RECT 17.800 0.380 18.120 0.640 ;
      RECT 17.220 0.780 17.660 0.920 ;
      RECT 17.520 0.440 17.660 0.920 ;
      RECT 17.520 0.440 17.960 0.580 ;
  END
END zisabl_mux2_2

END LIBRARY
