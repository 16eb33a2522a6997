VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_4
  CLASS CORE ;
  FOREIGN zisabl_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.980 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.900 6.295 2.295 ;
        RECT 8.245 0.900 8.415 2.295 ;
        RECT 10.225 0.900 10.395 2.295 ;
        RECT 12.345 0.900 12.515 2.295 ;
      LAYER met1 ;
        RECT 6.065 2.095 6.355 2.325 ;
        RECT 8.185 2.095 8.475 2.325 ;
        RECT 10.165 2.095 10.455 2.325 ;
        RECT 12.285 2.095 12.575 2.325 ;
        RECT 6.210 2.140 12.430 2.280 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.465 0.900 16.635 2.295 ;
        RECT 18.585 0.900 18.755 2.295 ;
        RECT 20.565 0.900 20.735 2.295 ;
        RECT 22.685 0.900 22.855 2.295 ;
      LAYER met1 ;
        RECT 16.405 2.095 16.695 2.325 ;
        RECT 18.525 2.095 18.815 2.325 ;
        RECT 20.505 2.095 20.795 2.325 ;
        RECT 22.625 2.095 22.915 2.325 ;
        RECT 16.550 2.140 22.770 2.280 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.105 5.375 1.585 ;
        RECT 8.965 1.105 9.135 1.585 ;
        RECT 9.505 1.105 9.675 1.585 ;
        RECT 13.065 1.105 13.235 1.585 ;
        RECT 15.745 1.105 15.915 1.585 ;
        RECT 19.305 1.105 19.475 1.585 ;
        RECT 19.845 1.105 20.015 1.585 ;
        RECT 23.605 1.105 23.775 1.585 ;
      LAYER met1 ;
        RECT 5.145 1.075 5.435 1.305 ;
        RECT 8.905 1.075 9.195 1.305 ;
        RECT 9.445 1.075 9.735 1.305 ;
        RECT 13.005 1.075 13.295 1.305 ;
        RECT 15.685 1.075 15.975 1.305 ;
        RECT 19.245 1.075 19.535 1.305 ;
        RECT 19.785 1.075 20.075 1.305 ;
        RECT 23.545 1.075 23.835 1.305 ;
        RECT 5.290 1.120 23.690 1.260 ;
    END
  END CLK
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
        RECT 1.705 1.785 1.875 2.295 ;
        RECT 2.895 0.415 3.065 2.295 ;
        RECT 4.285 0.415 4.455 2.295 ;
      LAYER met1 ;
        RECT 0.565 2.095 0.855 2.325 ;
        RECT 1.645 2.095 1.935 2.325 ;
        RECT 2.835 2.095 3.125 2.325 ;
        RECT 4.225 2.095 4.515 2.325 ;
        RECT 0.710 2.140 4.370 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.525 0.415 24.695 2.295 ;
        RECT 25.915 0.415 26.085 2.295 ;
        RECT 27.105 1.785 27.275 2.295 ;
        RECT 28.185 1.785 28.355 2.295 ;
      LAYER met1 ;
        RECT 24.465 2.095 24.755 2.325 ;
        RECT 25.855 2.095 26.145 2.325 ;
        RECT 27.045 2.095 27.335 2.325 ;
        RECT 28.125 2.095 28.415 2.325 ;
        RECT 24.610 2.140 28.270 2.280 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.410 1.255 0.580 1.615 ;
      RECT 0.950 1.255 1.120 1.615 ;
      RECT 1.165 1.785 1.335 2.720 ;
      RECT 1.490 1.255 1.660 1.615 ;
      RECT 2.030 1.255 2.200 1.615 ;
      RECT 2.245 0.000 2.415 0.745 ;
      RECT 2.245 1.785 2.415 2.720 ;
      RECT 2.555 0.900 2.725 1.615 ;
      RECT 3.235 0.900 3.405 1.615 ;
      RECT 3.475 0.000 3.645 0.745 ;
      RECT 3.475 1.785 3.645 2.720 ;
      RECT 3.775 0.900 3.945 1.615 ;
      RECT 4.625 0.900 4.795 1.615 ;
      RECT 4.865 0.000 5.035 0.745 ;
      RECT 4.865 1.785 5.035 2.720 ;
      RECT 5.585 0.415 5.755 0.745 ;
      RECT 5.585 1.445 5.755 2.115 ;
      RECT 6.465 0.415 6.635 0.935 ;
      RECT 6.465 1.785 6.635 2.720 ;
      RECT 6.805 0.900 6.975 1.955 ;
      RECT 7.185 0.415 7.355 2.115 ;
      RECT 7.565 0.900 7.735 1.955 ;
      RECT 7.905 0.415 8.075 0.935 ;
      RECT 7.905 1.785 8.075 2.720 ;
      RECT 8.585 0.415 8.755 0.745 ;
      RECT 8.585 1.445 8.755 2.115 ;
      RECT 9.180 0.000 9.350 0.745 ;
      RECT 9.180 1.785 9.350 2.720 ;
      RECT 9.885 0.415 10.055 0.745 ;
      RECT 9.885 1.445 10.055 2.115 ;
      RECT 10.565 0.415 10.735 0.935 ;
      RECT 10.565 1.785 10.735 2.720 ;
      RECT 10.905 0.900 11.075 1.955 ;
      RECT 11.285 0.415 11.455 2.115 ;
      RECT 11.665 0.900 11.835 1.955 ;
      RECT 12.005 0.415 12.175 0.935 ;
      RECT 12.005 1.785 12.175 2.720 ;
      RECT 12.685 0.415 12.855 0.745 ;
      RECT 12.685 1.445 12.855 2.115 ;
      RECT 13.280 0.000 13.450 0.745 ;
      RECT 13.280 1.785 13.450 2.720 ;
      RECT 14.190 0.415 14.360 0.935 ;
      RECT 14.405 1.255 14.575 2.720 ;
      RECT 14.620 0.415 14.790 0.935 ;
      RECT 15.530 0.000 15.700 0.745 ;
      RECT 15.530 1.785 15.700 2.720 ;
      RECT 16.125 0.415 16.295 0.745 ;
      RECT 16.125 1.445 16.295 2.115 ;
      RECT 16.805 0.415 16.975 0.935 ;
      RECT 16.805 1.785 16.975 2.720 ;
      RECT 17.145 0.900 17.315 1.955 ;
      RECT 17.525 0.415 17.695 2.115 ;
      RECT 17.905 0.900 18.075 1.955 ;
      RECT 18.245 0.415 18.415 0.935 ;
      RECT 18.245 1.785 18.415 2.720 ;
      RECT 18.925 0.415 19.095 0.745 ;
      RECT 18.925 1.445 19.095 2.115 ;
      RECT 19.630 0.000 19.800 0.745 ;
      RECT 19.630 1.785 19.800 2.720 ;
      RECT 20.225 0.415 20.395 0.745 ;
      RECT 20.225 1.445 20.395 2.115 ;
      RECT 20.905 0.415 21.075 0.935 ;
      RECT 20.905 1.785 21.075 2.720 ;
      RECT 21.245 0.900 21.415 1.955 ;
      RECT 21.625 0.415 21.795 2.115 ;
      RECT 22.005 0.900 22.175 1.955 ;
      RECT 22.345 0.415 22.515 0.935 ;
      RECT 22.345 1.785 22.515 2.720 ;
      RECT 23.225 0.415 23.395 0.745 ;
      RECT 23.225 1.445 23.395 2.115 ;
      RECT 23.945 0.000 24.115 0.745 ;
      RECT 23.945 1.785 24.115 2.720 ;
      RECT 24.185 0.900 24.355 1.615 ;
      RECT 25.035 0.900 25.205 1.615 ;
      RECT 25.335 0.000 25.505 0.745 ;
      RECT 25.335 1.785 25.505 2.720 ;
      RECT 25.575 0.900 25.745 1.615 ;
      RECT 26.255 0.900 26.425 1.615 ;
      RECT 26.565 0.000 26.735 0.745 ;
      RECT 26.565 1.785 26.735 2.720 ;
      RECT 26.780 1.255 26.950 1.615 ;
      RECT 27.320 1.255 27.490 1.615 ;
      RECT 27.645 1.785 27.815 2.720 ;
      RECT 27.860 1.255 28.030 1.615 ;
      RECT 28.400 1.255 28.570 1.615 ;
      RECT 28.615 1.785 28.785 2.720 ;
      RECT 0.000 -0.085 28.980 0.085 ;
      RECT 0.000 2.635 28.980 2.805 ;
    LAYER met1 ;
      RECT 0.350 1.415 0.640 1.645 ;
      RECT 0.890 1.415 1.180 1.645 ;
      RECT 1.430 1.415 1.720 1.645 ;
      RECT 1.970 1.415 2.260 1.645 ;
      RECT 2.495 1.415 2.785 1.645 ;
      RECT 3.175 1.415 3.465 1.645 ;
      RECT 3.715 1.415 4.005 1.645 ;
      RECT 4.565 1.415 4.855 1.645 ;
      RECT 5.525 0.395 5.815 0.625 ;
      RECT 5.525 1.415 5.815 1.645 ;
      RECT 6.405 0.735 6.695 0.965 ;
      RECT 6.745 1.755 7.035 1.985 ;
      RECT 7.125 1.415 7.415 1.645 ;
      RECT 7.505 1.755 7.795 1.985 ;
      RECT 7.845 0.735 8.135 0.965 ;
      RECT 8.525 0.395 8.815 0.625 ;
      RECT 8.525 1.415 8.815 1.645 ;
      RECT 9.825 0.395 10.115 0.625 ;
      RECT 9.825 1.415 10.115 1.645 ;
      RECT 10.505 0.735 10.795 0.965 ;
      RECT 10.845 1.755 11.135 1.985 ;
      RECT 11.225 1.415 11.515 1.645 ;
      RECT 11.605 1.755 11.895 1.985 ;
      RECT 11.945 0.735 12.235 0.965 ;
      RECT 12.625 0.395 12.915 0.625 ;
      RECT 12.625 1.415 12.915 1.645 ;
      RECT 14.130 0.735 14.420 0.965 ;
      RECT 14.420 1.460 14.560 1.940 ;
      RECT 13.960 1.740 14.280 2.000 ;
      RECT 14.700 1.400 15.020 1.660 ;
      RECT 14.560 0.735 14.850 0.965 ;
      RECT 16.065 0.395 16.355 0.625 ;
      RECT 16.065 1.415 16.355 1.645 ;
      RECT 16.745 0.735 17.035 0.965 ;
      RECT 17.085 1.755 17.375 1.985 ;
      RECT 17.465 1.415 17.755 1.645 ;
      RECT 17.845 1.755 18.135 1.985 ;
      RECT 18.185 0.735 18.475 0.965 ;
      RECT 18.865 0.395 19.155 0.625 ;
      RECT 18.865 1.415 19.155 1.645 ;
      RECT 20.165 0.395 20.455 0.625 ;
      RECT 20.165 1.415 20.455 1.645 ;
      RECT 20.845 0.735 21.135 0.965 ;
      RECT 21.185 1.755 21.475 1.985 ;
      RECT 21.565 1.415 21.855 1.645 ;
      RECT 21.945 1.755 22.235 1.985 ;
      RECT 22.285 0.735 22.575 0.965 ;
      RECT 23.165 0.395 23.455 0.625 ;
      RECT 23.165 1.415 23.455 1.645 ;
      RECT 24.125 1.415 24.415 1.645 ;
      RECT 24.975 1.415 25.265 1.645 ;
      RECT 25.515 1.415 25.805 1.645 ;
      RECT 26.195 1.415 26.485 1.645 ;
      RECT 26.720 1.415 27.010 1.645 ;
      RECT 27.260 1.415 27.550 1.645 ;
      RECT 27.800 1.415 28.090 1.645 ;
      RECT 28.340 1.415 28.630 1.645 ;
      RECT 0.495 1.460 14.490 1.600 ;
      RECT 5.670 0.440 23.310 0.580 ;
      RECT 6.550 0.780 14.275 0.920 ;
      RECT 6.890 1.800 14.120 1.940 ;
      RECT 14.490 1.800 22.090 1.940 ;
      RECT 14.860 1.460 28.485 1.600 ;
      RECT 14.705 0.780 22.430 0.920 ;
    LAYER met2 ;
      RECT 13.960 1.740 14.280 2.000 ;
      RECT 14.700 1.400 15.020 1.660 ;
      RECT 14.120 1.800 14.560 1.940 ;
      RECT 14.420 1.460 14.560 1.940 ;
      RECT 14.420 1.460 14.860 1.600 ;
  END
END zisabl_buf_4

END LIBRARY
