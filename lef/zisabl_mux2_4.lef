VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_4
  CLASS CORE ;
  FOREIGN zisabl_mux2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.980 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.165 0.900 17.335 1.230 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.085 0.900 18.255 1.230 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.245 0.900 16.415 1.230 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.005 0.900 19.175 1.230 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.255 4.455 1.955 ;
        RECT 6.405 1.255 6.575 1.955 ;
        RECT 8.145 1.255 8.315 1.955 ;
        RECT 10.265 1.255 10.435 1.955 ;
        RECT 19.925 1.255 20.095 1.955 ;
        RECT 21.765 1.255 21.935 1.955 ;
        RECT 23.145 1.255 23.315 1.955 ;
        RECT 25.445 0.900 25.615 1.955 ;
        RECT 26.365 0.900 26.535 1.955 ;
        RECT 28.205 1.255 28.375 1.955 ;
      LAYER met1 ;
        RECT 4.225 1.755 4.515 1.985 ;
        RECT 6.345 1.755 6.635 1.985 ;
        RECT 8.085 1.755 8.375 1.985 ;
        RECT 10.205 1.755 10.495 1.985 ;
        RECT 19.865 1.755 20.155 1.985 ;
        RECT 21.705 1.755 21.995 1.985 ;
        RECT 23.085 1.755 23.375 1.985 ;
        RECT 25.385 1.755 25.675 1.985 ;
        RECT 26.305 1.755 26.595 1.985 ;
        RECT 28.145 1.755 28.435 1.985 ;
        RECT 0.070 1.800 28.290 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.525 0.900 24.695 1.230 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 27.285 0.900 27.455 1.230 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 28.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 28.980 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 29.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 28.980 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.625 1.785 0.795 2.295 ;
        RECT 1.815 0.415 1.985 2.295 ;
        RECT 3.365 0.415 3.535 2.295 ;
      LAYER met1 ;
        RECT 0.565 2.095 0.855 2.325 ;
        RECT 1.755 2.095 2.045 2.325 ;
        RECT 3.305 2.095 3.595 2.325 ;
        RECT 0.710 2.140 3.450 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.415 11.355 2.295 ;
        RECT 12.735 0.415 12.905 2.295 ;
        RECT 13.925 1.785 14.095 2.295 ;
      LAYER met1 ;
        RECT 11.125 2.095 11.415 2.325 ;
        RECT 12.675 2.095 12.965 2.325 ;
        RECT 13.865 2.095 14.155 2.325 ;
        RECT 11.270 2.140 14.010 2.280 ;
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
      RECT 2.155 0.900 2.325 1.275 ;
      RECT 2.395 0.000 2.565 0.745 ;
      RECT 2.395 1.785 2.565 2.720 ;
      RECT 2.695 0.900 2.865 1.275 ;
      RECT 3.705 0.900 3.875 1.275 ;
      RECT 3.945 0.000 4.115 0.745 ;
      RECT 3.945 1.785 4.115 2.720 ;
      RECT 4.625 0.415 4.795 2.115 ;
      RECT 5.005 0.900 5.175 1.615 ;
      RECT 5.345 0.415 5.515 0.935 ;
      RECT 5.345 1.785 5.515 2.720 ;
      RECT 5.685 0.900 5.855 1.615 ;
      RECT 6.065 0.415 6.235 2.115 ;
      RECT 6.745 1.785 6.915 2.720 ;
      RECT 6.920 1.105 7.090 1.615 ;
      RECT 6.920 1.105 7.800 1.275 ;
      RECT 7.805 1.785 7.975 2.720 ;
      RECT 8.485 0.415 8.655 2.115 ;
      RECT 8.865 0.900 9.035 1.615 ;
      RECT 9.205 0.415 9.375 0.935 ;
      RECT 9.205 1.785 9.375 2.720 ;
      RECT 9.545 0.900 9.715 1.615 ;
      RECT 9.925 0.415 10.095 2.115 ;
      RECT 10.605 0.000 10.775 0.745 ;
      RECT 10.605 1.785 10.775 2.720 ;
      RECT 10.845 0.900 11.015 1.275 ;
      RECT 11.855 0.900 12.025 1.275 ;
      RECT 12.155 0.000 12.325 0.745 ;
      RECT 12.155 1.785 12.325 2.720 ;
      RECT 12.395 0.900 12.565 1.275 ;
      RECT 13.075 0.900 13.245 1.275 ;
      RECT 13.385 0.000 13.555 0.745 ;
      RECT 13.385 1.785 13.555 2.720 ;
      RECT 13.600 1.105 13.770 1.585 ;
      RECT 14.140 1.105 14.310 1.585 ;
      RECT 14.355 1.785 14.525 2.720 ;
      RECT 14.520 0.415 14.690 0.935 ;
      RECT 14.900 0.000 15.070 1.275 ;
      RECT 15.240 0.415 15.410 0.745 ;
      RECT 15.905 0.415 16.075 2.295 ;
      RECT 16.485 0.415 16.655 0.745 ;
      RECT 17.505 0.415 17.675 1.615 ;
      RECT 18.425 0.415 18.595 0.935 ;
      RECT 19.345 0.415 19.515 2.295 ;
      RECT 20.265 1.785 20.435 2.720 ;
      RECT 20.620 0.415 20.790 0.745 ;
      RECT 20.960 0.000 21.130 1.275 ;
      RECT 21.340 0.415 21.510 0.935 ;
      RECT 21.340 1.785 21.510 2.720 ;
      RECT 22.105 0.415 22.275 2.115 ;
      RECT 22.445 1.255 22.615 2.720 ;
      RECT 22.785 0.415 22.955 2.115 ;
      RECT 23.485 1.785 23.655 2.720 ;
      RECT 24.185 0.415 24.355 2.295 ;
      RECT 24.765 0.415 24.935 0.745 ;
      RECT 25.785 0.000 25.955 1.275 ;
      RECT 26.605 0.415 26.775 0.745 ;
      RECT 27.625 0.415 27.795 2.115 ;
      RECT 28.545 1.785 28.715 2.720 ;
      RECT 0.000 -0.085 28.980 0.085 ;
      RECT 0.000 2.635 28.980 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.075 0.640 1.305 ;
      RECT 0.890 1.075 1.180 1.305 ;
      RECT 1.415 1.075 1.705 1.305 ;
      RECT 2.095 1.075 2.385 1.305 ;
      RECT 2.635 1.075 2.925 1.305 ;
      RECT 3.645 1.075 3.935 1.305 ;
      RECT 4.565 1.075 4.855 1.305 ;
      RECT 4.945 1.415 5.235 1.645 ;
      RECT 5.285 0.735 5.575 0.965 ;
      RECT 5.625 1.415 5.915 1.645 ;
      RECT 6.005 1.075 6.295 1.305 ;
      RECT 7.290 1.120 7.430 1.600 ;
      RECT 6.860 1.415 7.150 1.645 ;
      RECT 7.570 1.075 7.860 1.305 ;
      RECT 7.685 0.440 7.825 0.920 ;
      RECT 7.225 0.380 7.545 0.640 ;
      RECT 7.965 0.720 8.285 0.980 ;
      RECT 8.425 1.075 8.715 1.305 ;
      RECT 8.805 1.415 9.095 1.645 ;
      RECT 9.145 0.735 9.435 0.965 ;
      RECT 9.485 1.415 9.775 1.645 ;
      RECT 9.865 1.075 10.155 1.305 ;
      RECT 10.785 1.075 11.075 1.305 ;
      RECT 11.795 1.075 12.085 1.305 ;
      RECT 12.335 1.075 12.625 1.305 ;
      RECT 13.015 1.075 13.305 1.305 ;
      RECT 13.540 1.075 13.830 1.305 ;
      RECT 14.080 1.075 14.370 1.305 ;
      RECT 14.460 0.735 14.750 0.965 ;
      RECT 14.840 1.075 15.130 1.305 ;
      RECT 15.180 0.395 15.470 0.625 ;
      RECT 15.845 2.095 16.135 2.325 ;
      RECT 16.425 0.395 16.715 0.625 ;
      RECT 17.445 1.415 17.735 1.645 ;
      RECT 18.365 0.735 18.655 0.965 ;
      RECT 19.285 2.095 19.575 2.325 ;
      RECT 20.280 0.440 20.420 0.920 ;
      RECT 19.820 0.720 20.140 0.980 ;
      RECT 20.560 0.380 20.880 0.640 ;
      RECT 20.900 1.075 21.190 1.305 ;
      RECT 21.280 0.735 21.570 0.965 ;
      RECT 22.045 0.395 22.335 0.625 ;
      RECT 22.725 0.735 23.015 0.965 ;
      RECT 24.125 2.095 24.415 2.325 ;
      RECT 24.705 0.395 24.995 0.625 ;
      RECT 25.725 1.075 26.015 1.305 ;
      RECT 26.545 0.395 26.835 0.625 ;
      RECT 27.565 1.415 27.855 1.645 ;
      RECT 0.495 1.120 7.360 1.260 ;
      RECT 5.090 1.460 7.005 1.600 ;
      RECT 0.070 0.780 7.755 0.920 ;
      RECT 20.350 0.780 22.870 0.920 ;
      RECT 7.360 1.460 9.630 1.600 ;
      RECT 7.715 1.120 14.225 1.260 ;
      RECT 7.755 0.440 20.350 0.580 ;
      RECT 0.070 0.440 7.385 0.580 ;
      RECT 20.705 0.440 22.190 0.580 ;
      RECT 8.125 0.780 19.980 0.920 ;
      RECT 14.985 1.120 25.870 1.260 ;
      RECT 15.990 2.140 24.270 2.280 ;
      RECT 17.590 1.460 27.710 1.600 ;
      RECT 24.850 0.440 26.690 0.580 ;
    LAYER met2 ;
      RECT 7.225 0.380 7.545 0.640 ;
      RECT 7.965 0.720 8.285 0.980 ;
      RECT 7.385 0.440 7.825 0.580 ;
      RECT 7.685 0.440 7.825 0.920 ;
      RECT 7.685 0.780 8.125 0.920 ;
      RECT 19.820 0.720 20.140 0.980 ;
      RECT 20.560 0.380 20.880 0.640 ;
      RECT 19.980 0.780 20.420 0.920 ;
      RECT 20.280 0.440 20.420 0.920 ;
      RECT 20.280 0.440 20.720 0.580 ;
  END
END zisabl_mux2_4

END LIBRARY
