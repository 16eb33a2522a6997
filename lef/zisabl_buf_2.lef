VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_2
  CLASS CORE ;
  FOREIGN zisabl_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.100 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.900 3.995 2.295 ;
        RECT 5.945 0.900 6.115 2.295 ;
      LAYER met1 ;
        RECT 3.765 2.095 4.055 2.325 ;
        RECT 5.885 2.095 6.175 2.325 ;
        RECT 3.910 2.140 6.030 2.280 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.985 0.900 10.155 2.295 ;
        RECT 12.105 0.900 12.275 2.295 ;
      LAYER met1 ;
        RECT 9.925 2.095 10.215 2.325 ;
        RECT 12.045 2.095 12.335 2.325 ;
        RECT 10.070 2.140 12.190 2.280 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.585 ;
        RECT 6.665 1.105 6.835 1.585 ;
        RECT 9.265 1.105 9.435 1.585 ;
        RECT 13.025 1.105 13.195 1.585 ;
      LAYER met1 ;
        RECT 2.845 1.075 3.135 1.305 ;
        RECT 6.605 1.075 6.895 1.305 ;
        RECT 9.205 1.075 9.495 1.305 ;
        RECT 12.965 1.075 13.255 1.305 ;
        RECT 2.990 1.120 13.110 1.260 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 16.100 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 16.100 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 16.290 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 16.100 2.960 ;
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
        RECT 13.945 0.415 14.115 2.295 ;
        RECT 15.305 1.785 15.475 2.295 ;
      LAYER met1 ;
        RECT 13.885 2.095 14.175 2.325 ;
        RECT 15.245 2.095 15.535 2.325 ;
        RECT 14.030 2.140 15.390 2.280 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.255 0.580 1.615 ;
      RECT 0.950 1.255 1.120 1.615 ;
      RECT 1.165 0.000 1.335 0.745 ;
      RECT 1.165 1.785 1.335 2.720 ;
      RECT 1.475 0.900 1.645 1.615 ;
      RECT 2.325 0.900 2.495 1.615 ;
      RECT 2.565 0.000 2.735 0.745 ;
      RECT 2.565 1.785 2.735 2.720 ;
      RECT 3.285 0.415 3.455 0.745 ;
      RECT 3.285 1.445 3.455 2.115 ;
      RECT 4.165 0.415 4.335 0.935 ;
      RECT 4.165 1.785 4.335 2.720 ;
      RECT 4.505 0.900 4.675 1.955 ;
      RECT 4.885 0.415 5.055 2.115 ;
      RECT 5.265 0.900 5.435 1.955 ;
      RECT 5.605 0.415 5.775 0.935 ;
      RECT 5.605 1.785 5.775 2.720 ;
      RECT 6.285 0.415 6.455 0.745 ;
      RECT 6.285 1.445 6.455 2.115 ;
      RECT 6.880 0.000 7.050 0.745 ;
      RECT 6.880 1.785 7.050 2.720 ;
      RECT 7.750 0.415 7.920 0.935 ;
      RECT 7.965 1.255 8.135 2.720 ;
      RECT 8.180 0.415 8.350 0.935 ;
      RECT 9.050 0.000 9.220 0.745 ;
      RECT 9.050 1.785 9.220 2.720 ;
      RECT 9.645 0.415 9.815 0.745 ;
      RECT 9.645 1.445 9.815 2.115 ;
      RECT 10.325 0.415 10.495 0.935 ;
      RECT 10.325 1.785 10.495 2.720 ;
      RECT 10.665 0.900 10.835 1.955 ;
      RECT 11.045 0.415 11.215 2.115 ;
      RECT 11.425 0.900 11.595 1.955 ;
      RECT 11.765 0.415 11.935 0.935 ;
      RECT 11.765 1.785 11.935 2.720 ;
      RECT 12.645 0.415 12.815 0.745 ;
      RECT 12.645 1.445 12.815 2.115 ;
      RECT 13.365 0.000 13.535 0.745 ;
      RECT 13.365 1.785 13.535 2.720 ;
      RECT 13.605 0.900 13.775 1.615 ;
      RECT 14.455 0.900 14.625 1.615 ;
      RECT 14.765 0.000 14.935 0.745 ;
      RECT 14.765 1.785 14.935 2.720 ;
      RECT 14.980 1.255 15.150 1.615 ;
      RECT 15.520 1.255 15.690 1.615 ;
      RECT 15.735 1.785 15.905 2.720 ;
      RECT 0.000 -0.085 16.100 0.085 ;
      RECT 0.000 2.635 16.100 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.415 0.640 1.645 ;
      RECT 0.890 1.415 1.180 1.645 ;
      RECT 1.415 1.415 1.705 1.645 ;
      RECT 2.265 1.415 2.555 1.645 ;
      RECT 3.225 0.395 3.515 0.625 ;
      RECT 3.225 1.415 3.515 1.645 ;
      RECT 4.105 0.735 4.395 0.965 ;
      RECT 4.445 1.755 4.735 1.985 ;
      RECT 4.825 1.415 5.115 1.645 ;
      RECT 5.205 1.755 5.495 1.985 ;
      RECT 5.545 0.735 5.835 0.965 ;
      RECT 6.225 0.395 6.515 0.625 ;
      RECT 6.225 1.415 6.515 1.645 ;
      RECT 7.690 0.735 7.980 0.965 ;
      RECT 7.980 1.460 8.120 1.940 ;
      RECT 7.520 1.740 7.840 2.000 ;
      RECT 8.260 1.400 8.580 1.660 ;
      RECT 8.120 0.735 8.410 0.965 ;
      RECT 9.585 0.395 9.875 0.625 ;
      RECT 9.585 1.415 9.875 1.645 ;
      RECT 10.265 0.735 10.555 0.965 ;
      RECT 10.605 1.755 10.895 1.985 ;
      RECT 10.985 1.415 11.275 1.645 ;
      RECT 11.365 1.755 11.655 1.985 ;
      RECT 11.705 0.735 11.995 0.965 ;
      RECT 12.585 0.395 12.875 0.625 ;
      RECT 12.585 1.415 12.875 1.645 ;
      RECT 13.545 1.415 13.835 1.645 ;
      RECT 14.395 1.415 14.685 1.645 ;
      RECT 14.920 1.415 15.210 1.645 ;
      RECT 15.460 1.415 15.750 1.645 ;
      RECT 0.495 1.460 8.050 1.600 ;
      RECT 3.370 0.440 12.730 0.580 ;
      RECT 4.250 0.780 7.835 0.920 ;
      RECT 4.590 1.800 7.680 1.940 ;
      RECT 8.050 1.800 11.510 1.940 ;
      RECT 8.420 1.460 15.605 1.600 ;
      RECT 8.265 0.780 11.850 0.920 ;
    LAYER met2 ;
      RECT 7.520 1.740 7.840 2.000 ;
      RECT 8.260 1.400 8.580 1.660 ;
      RECT 7.680 1.800 8.120 1.940 ;
      RECT 7.980 1.460 8.120 1.940 ;
      RECT 7.980 1.460 8.420 1.600 ;
  END
END zisabl_buf_2

END LIBRARY
