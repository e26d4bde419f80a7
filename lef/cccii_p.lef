# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 67.940 BY 343.600 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.260 189.035 0.920 189.365 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.260 151.835 0.920 152.165 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 225.035 0.920 225.365 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 221.835 0.920 222.165 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 225.835 0.920 226.165 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 153.435 0.920 153.765 ;
    END
  END ib
  OBS
    LAYER li1 ;
      RECT 1.900 0.550 40.670 0.720 ;
      RECT 1.900 0.720 2.070 7.280 ;
      RECT 40.500 0.720 40.670 7.450 ;
      RECT 12.440 1.515 39.290 1.685 ;
      RECT 12.100 1.915 12.270 4.915 ;
      RECT 14.380 1.915 14.550 4.915 ;
      RECT 18.940 1.915 19.110 4.915 ;
      RECT 23.500 1.915 23.670 4.915 ;
      RECT 28.060 1.915 28.230 4.915 ;
      RECT 32.620 1.915 32.790 4.915 ;
      RECT 37.180 1.915 37.350 4.915 ;
      RECT 39.460 1.915 39.630 4.915 ;
      RECT 16.660 2.545 16.830 5.285 ;
      RECT 21.220 2.545 21.390 5.685 ;
      RECT 25.780 2.545 25.950 6.085 ;
      RECT 30.340 2.545 30.510 5.685 ;
      RECT 34.900 2.545 35.070 5.285 ;
      RECT 14.650 6.315 37.080 6.485 ;
      RECT 1.900 7.280 40.500 7.450 ;
      RECT 1.900 9.750 26.910 9.920 ;
      RECT 1.900 9.920 2.070 14.880 ;
      RECT 26.740 9.920 26.910 15.050 ;
      RECT 12.400 10.715 25.650 10.885 ;
      RECT 12.100 11.115 12.270 12.810 ;
      RECT 14.380 11.115 14.550 12.810 ;
      RECT 18.940 11.115 19.110 12.810 ;
      RECT 23.500 11.115 23.670 12.810 ;
      RECT 25.780 11.115 25.950 12.810 ;
      RECT 16.660 11.800 16.830 13.285 ;
      RECT 21.220 11.800 21.390 13.685 ;
      RECT 14.610 13.915 23.440 14.085 ;
      RECT 1.900 14.880 26.740 15.050 ;
      RECT 1.900 17.350 17.880 17.520 ;
      RECT 1.900 17.520 2.070 25.680 ;
      RECT 17.710 17.520 17.880 25.850 ;
      RECT 12.490 18.315 16.560 18.485 ;
      RECT 12.100 18.715 12.270 24.155 ;
      RECT 12.880 18.715 13.050 24.155 ;
      RECT 14.440 18.715 14.610 24.155 ;
      RECT 16.000 18.715 16.170 24.155 ;
      RECT 16.780 18.715 16.950 24.155 ;
      RECT 13.660 19.405 13.830 24.485 ;
      RECT 15.220 19.405 15.390 24.485 ;
      RECT 13.170 24.715 15.880 24.885 ;
      RECT 1.900 25.680 17.710 25.850 ;
      RECT 1.900 28.150 17.880 28.320 ;
      RECT 1.900 28.320 2.070 36.480 ;
      RECT 17.710 28.320 17.880 36.650 ;
      RECT 12.490 29.115 16.560 29.285 ;
      RECT 12.100 29.515 12.270 34.955 ;
      RECT 12.880 29.515 13.050 34.955 ;
      RECT 14.440 29.515 14.610 34.955 ;
      RECT 16.000 29.515 16.170 34.955 ;
      RECT 16.780 29.515 16.950 34.955 ;
      RECT 13.660 30.205 13.830 35.285 ;
      RECT 15.220 30.205 15.390 35.285 ;
      RECT 13.170 35.515 15.880 35.685 ;
      RECT 1.900 36.480 17.710 36.650 ;
      RECT 1.900 38.950 22.180 39.120 ;
      RECT 1.900 39.120 2.070 42.880 ;
      RECT 22.010 39.120 22.180 43.050 ;
      RECT 12.330 39.915 21.160 40.085 ;
      RECT 12.100 40.315 12.270 41.295 ;
      RECT 14.380 40.315 14.550 41.295 ;
      RECT 18.940 40.315 19.110 41.295 ;
      RECT 21.220 40.315 21.390 41.295 ;
      RECT 16.660 40.965 16.830 41.685 ;
      RECT 14.710 41.915 18.780 42.085 ;
      RECT 1.900 42.880 22.010 43.050 ;
      RECT 1.900 45.350 22.180 45.520 ;
      RECT 1.900 45.520 2.070 49.280 ;
      RECT 22.010 45.520 22.180 49.450 ;
      RECT 12.330 46.315 21.160 46.485 ;
      RECT 12.100 46.715 12.270 47.755 ;
      RECT 14.380 46.715 14.550 47.755 ;
      RECT 18.940 46.715 19.110 47.755 ;
      RECT 21.220 46.715 21.390 47.755 ;
      RECT 16.660 47.425 16.830 48.085 ;
      RECT 14.710 48.315 18.780 48.485 ;
      RECT 1.900 49.280 22.010 49.450 ;
      RECT 1.900 51.750 21.750 51.920 ;
      RECT 1.900 51.920 2.070 56.080 ;
      RECT 21.580 51.920 21.750 56.250 ;
      RECT 16.740 52.715 20.470 52.885 ;
      RECT 16.380 53.115 16.550 54.095 ;
      RECT 12.100 53.765 12.270 54.485 ;
      RECT 20.660 53.765 20.830 54.885 ;
      RECT 12.460 55.115 16.190 55.285 ;
      RECT 1.900 56.080 21.580 56.250 ;
      RECT 1.900 58.550 20.890 58.720 ;
      RECT 1.900 58.720 2.070 63.280 ;
      RECT 20.720 58.720 20.890 63.450 ;
      RECT 14.660 59.115 14.830 61.475 ;
      RECT 17.220 59.115 17.390 61.475 ;
      RECT 12.100 59.445 12.270 61.685 ;
      RECT 13.380 59.445 13.550 61.685 ;
      RECT 15.940 59.445 16.110 62.085 ;
      RECT 18.500 59.445 18.670 61.685 ;
      RECT 19.780 59.445 19.950 61.685 ;
      RECT 12.460 62.315 19.590 62.485 ;
      RECT 1.900 63.280 20.720 63.450 ;
      RECT 1.900 65.750 36.370 65.920 ;
      RECT 1.900 65.920 2.070 80.080 ;
      RECT 36.200 65.920 36.370 80.250 ;
      RECT 12.490 66.715 34.920 66.885 ;
      RECT 12.100 67.115 12.270 77.605 ;
      RECT 13.380 67.115 13.550 77.605 ;
      RECT 15.940 67.115 16.110 77.605 ;
      RECT 18.500 67.115 18.670 77.605 ;
      RECT 21.060 67.115 21.230 77.605 ;
      RECT 23.620 67.115 23.790 77.605 ;
      RECT 26.180 67.115 26.350 77.605 ;
      RECT 28.740 67.115 28.910 77.605 ;
      RECT 31.300 67.115 31.470 77.605 ;
      RECT 33.860 67.115 34.030 77.605 ;
      RECT 35.140 67.115 35.310 77.605 ;
      RECT 14.660 67.755 14.830 77.685 ;
      RECT 17.220 67.755 17.390 78.085 ;
      RECT 19.780 67.755 19.950 78.485 ;
      RECT 22.340 67.755 22.510 78.085 ;
      RECT 24.900 67.755 25.070 78.085 ;
      RECT 27.460 67.755 27.630 78.485 ;
      RECT 30.020 67.755 30.190 78.085 ;
      RECT 32.580 67.755 32.750 78.885 ;
      RECT 13.680 79.115 33.730 79.285 ;
      RECT 1.900 80.080 36.200 80.250 ;
      RECT 1.900 82.550 18.310 82.720 ;
      RECT 1.900 82.720 2.070 88.080 ;
      RECT 18.140 82.720 18.310 88.250 ;
      RECT 12.370 83.515 17.120 83.685 ;
      RECT 12.100 83.915 12.270 86.495 ;
      RECT 13.380 83.915 13.550 86.495 ;
      RECT 15.940 83.915 16.110 86.495 ;
      RECT 17.220 83.915 17.390 86.495 ;
      RECT 14.660 84.465 14.830 86.495 ;
      RECT 13.730 87.115 15.760 87.285 ;
      RECT 1.900 88.080 18.140 88.250 ;
      RECT 1.900 90.550 17.880 90.720 ;
      RECT 1.900 90.720 2.070 98.880 ;
      RECT 17.710 90.720 17.880 99.050 ;
      RECT 12.490 91.515 16.560 91.685 ;
      RECT 12.100 91.915 12.270 97.355 ;
      RECT 12.880 91.915 13.050 97.355 ;
      RECT 14.440 91.915 14.610 97.355 ;
      RECT 16.000 91.915 16.170 97.355 ;
      RECT 16.780 91.915 16.950 97.355 ;
      RECT 13.660 92.605 13.830 97.685 ;
      RECT 15.220 92.605 15.390 97.685 ;
      RECT 13.170 97.915 15.880 98.085 ;
      RECT 1.900 98.880 17.710 99.050 ;
      RECT 0.610 101.350 37.230 101.520 ;
      RECT 0.610 101.520 0.780 128.080 ;
      RECT 37.060 101.520 37.230 128.250 ;
      RECT 1.900 102.550 17.880 102.720 ;
      RECT 1.900 102.720 2.070 110.880 ;
      RECT 17.710 102.720 17.880 111.050 ;
      RECT 12.490 103.515 16.560 103.685 ;
      RECT 12.100 103.915 12.270 109.355 ;
      RECT 12.880 103.915 13.050 109.355 ;
      RECT 14.440 103.915 14.610 109.355 ;
      RECT 16.000 103.915 16.170 109.355 ;
      RECT 16.780 103.915 16.950 109.355 ;
      RECT 13.660 104.605 13.830 109.685 ;
      RECT 15.220 104.605 15.390 109.685 ;
      RECT 13.170 109.915 15.880 110.085 ;
      RECT 1.900 110.880 17.710 111.050 ;
      RECT 1.900 113.350 35.940 113.520 ;
      RECT 1.900 113.520 2.070 126.880 ;
      RECT 35.770 113.520 35.940 127.050 ;
      RECT 12.370 114.315 34.800 114.485 ;
      RECT 12.100 114.715 12.270 125.205 ;
      RECT 14.380 114.715 14.550 125.205 ;
      RECT 18.940 114.715 19.110 125.205 ;
      RECT 23.500 114.715 23.670 125.205 ;
      RECT 28.060 114.715 28.230 125.205 ;
      RECT 32.620 114.715 32.790 125.205 ;
      RECT 34.900 114.715 35.070 125.205 ;
      RECT 16.660 115.355 16.830 125.285 ;
      RECT 21.220 115.355 21.390 125.685 ;
      RECT 25.780 115.355 25.950 125.685 ;
      RECT 30.340 115.355 30.510 125.285 ;
      RECT 14.750 125.915 32.420 126.085 ;
      RECT 1.900 126.880 35.770 127.050 ;
      RECT 0.610 128.080 37.060 128.250 ;
      RECT 1.900 130.550 18.310 130.720 ;
      RECT 1.900 130.720 2.070 136.080 ;
      RECT 18.140 130.720 18.310 136.250 ;
      RECT 12.370 131.515 17.120 131.685 ;
      RECT 12.100 131.915 12.270 134.495 ;
      RECT 13.380 131.915 13.550 134.495 ;
      RECT 15.940 131.915 16.110 134.495 ;
      RECT 17.220 131.915 17.390 134.495 ;
      RECT 14.660 132.465 14.830 134.495 ;
      RECT 13.730 135.115 15.760 135.285 ;
      RECT 1.900 136.080 18.140 136.250 ;
      RECT 1.900 138.550 18.310 138.720 ;
      RECT 1.900 138.720 2.070 152.080 ;
      RECT 18.140 138.720 18.310 152.250 ;
      RECT 12.370 139.515 17.120 139.685 ;
      RECT 12.100 139.915 12.270 150.405 ;
      RECT 13.380 139.915 13.550 150.405 ;
      RECT 15.940 139.915 16.110 150.405 ;
      RECT 17.220 139.915 17.390 150.405 ;
      RECT 14.660 140.555 14.830 150.485 ;
      RECT 13.730 151.115 15.760 151.285 ;
      RECT 1.900 152.080 18.140 152.250 ;
      RECT 1.900 154.550 26.910 154.720 ;
      RECT 1.900 154.720 2.070 159.280 ;
      RECT 26.740 154.720 26.910 159.450 ;
      RECT 16.660 155.115 16.830 157.475 ;
      RECT 21.220 155.115 21.390 157.475 ;
      RECT 12.100 155.445 12.270 157.685 ;
      RECT 14.380 155.445 14.550 157.685 ;
      RECT 18.940 155.445 19.110 158.085 ;
      RECT 23.500 155.445 23.670 157.685 ;
      RECT 25.780 155.445 25.950 157.685 ;
      RECT 12.400 158.315 25.650 158.485 ;
      RECT 1.900 159.280 26.740 159.450 ;
      RECT 1.900 161.750 20.890 161.920 ;
      RECT 1.900 161.920 2.070 165.280 ;
      RECT 20.720 161.920 20.890 165.450 ;
      RECT 14.660 162.315 14.830 163.665 ;
      RECT 17.220 162.315 17.390 163.665 ;
      RECT 12.100 162.655 12.270 163.685 ;
      RECT 13.380 162.655 13.550 163.685 ;
      RECT 15.940 162.655 16.110 164.085 ;
      RECT 18.500 162.655 18.670 163.685 ;
      RECT 19.780 162.655 19.950 163.685 ;
      RECT 12.460 164.315 19.590 164.485 ;
      RECT 1.900 165.280 20.720 165.450 ;
      RECT 1.900 167.750 20.890 167.920 ;
      RECT 1.900 167.920 2.070 171.280 ;
      RECT 20.720 167.920 20.890 171.450 ;
      RECT 14.660 168.315 14.830 169.665 ;
      RECT 17.220 168.315 17.390 169.665 ;
      RECT 12.100 168.655 12.270 169.685 ;
      RECT 13.380 168.655 13.550 169.685 ;
      RECT 15.940 168.655 16.110 170.085 ;
      RECT 18.500 168.655 18.670 169.685 ;
      RECT 19.780 168.655 19.950 169.685 ;
      RECT 12.460 170.315 19.590 170.485 ;
      RECT 1.900 171.280 20.720 171.450 ;
      RECT 1.900 173.750 23.470 173.920 ;
      RECT 1.900 173.920 2.070 187.680 ;
      RECT 23.300 173.920 23.470 187.850 ;
      RECT 12.380 174.715 22.230 174.885 ;
      RECT 12.100 175.115 12.270 185.605 ;
      RECT 13.380 175.115 13.550 185.605 ;
      RECT 15.940 175.115 16.110 185.605 ;
      RECT 18.500 175.115 18.670 185.605 ;
      RECT 21.060 175.115 21.230 185.605 ;
      RECT 22.340 175.115 22.510 185.605 ;
      RECT 14.660 175.755 14.830 185.685 ;
      RECT 17.220 175.755 17.390 186.085 ;
      RECT 19.780 175.755 19.950 186.485 ;
      RECT 13.740 186.715 20.870 186.885 ;
      RECT 1.900 187.680 23.300 187.850 ;
      RECT 1.900 190.150 17.880 190.320 ;
      RECT 1.900 190.320 2.070 195.680 ;
      RECT 17.710 190.320 17.880 195.850 ;
      RECT 14.760 191.115 16.450 191.285 ;
      RECT 14.380 191.515 14.550 194.095 ;
      RECT 12.100 192.065 12.270 194.095 ;
      RECT 16.660 192.065 16.830 194.485 ;
      RECT 12.480 194.715 14.170 194.885 ;
      RECT 1.900 195.680 17.710 195.850 ;
      RECT 1.900 198.150 15.730 198.320 ;
      RECT 1.900 198.320 2.070 202.880 ;
      RECT 15.560 198.320 15.730 203.050 ;
      RECT 13.770 199.115 14.440 199.285 ;
      RECT 13.380 199.515 13.550 201.085 ;
      RECT 12.100 200.075 12.270 201.285 ;
      RECT 14.660 200.075 14.830 201.685 ;
      RECT 12.490 201.915 13.160 202.085 ;
      RECT 1.900 202.880 15.560 203.050 ;
      RECT 1.900 205.350 15.730 205.520 ;
      RECT 1.900 205.520 2.070 210.080 ;
      RECT 15.560 205.520 15.730 210.250 ;
      RECT 13.770 206.315 14.440 206.485 ;
      RECT 13.380 206.715 13.550 208.285 ;
      RECT 12.100 207.275 12.270 208.485 ;
      RECT 14.660 207.275 14.830 208.885 ;
      RECT 12.490 209.115 13.160 209.285 ;
      RECT 1.900 210.080 15.560 210.250 ;
      RECT 1.900 212.550 52.710 212.720 ;
      RECT 1.900 212.720 2.070 221.680 ;
      RECT 52.540 212.720 52.710 221.850 ;
      RECT 12.350 213.515 51.440 213.685 ;
      RECT 14.710 213.915 14.880 219.755 ;
      RECT 15.970 213.915 16.140 219.755 ;
      RECT 18.670 213.915 18.840 219.755 ;
      RECT 19.930 213.915 20.100 219.755 ;
      RECT 22.630 213.915 22.800 219.755 ;
      RECT 23.890 213.915 24.060 219.755 ;
      RECT 26.590 213.915 26.760 219.755 ;
      RECT 27.850 213.915 28.020 219.755 ;
      RECT 30.550 213.915 30.720 219.755 ;
      RECT 31.810 213.915 31.980 219.755 ;
      RECT 33.070 213.915 33.240 219.755 ;
      RECT 35.770 213.915 35.940 219.755 ;
      RECT 37.030 213.915 37.200 219.755 ;
      RECT 39.730 213.915 39.900 219.755 ;
      RECT 40.990 213.915 41.160 219.755 ;
      RECT 43.690 213.915 43.860 219.755 ;
      RECT 44.950 213.915 45.120 219.755 ;
      RECT 47.650 213.915 47.820 219.755 ;
      RECT 48.910 213.915 49.080 219.755 ;
      RECT 12.100 214.315 12.270 219.755 ;
      RECT 12.730 214.315 12.900 219.755 ;
      RECT 13.990 214.315 14.160 219.755 ;
      RECT 16.690 214.315 16.860 219.755 ;
      RECT 17.950 214.315 18.120 219.755 ;
      RECT 20.650 214.315 20.820 219.755 ;
      RECT 21.910 214.315 22.080 219.755 ;
      RECT 24.610 214.315 24.780 219.755 ;
      RECT 25.870 214.315 26.040 219.755 ;
      RECT 28.570 214.315 28.740 219.755 ;
      RECT 29.830 214.315 30.000 219.755 ;
      RECT 33.790 214.315 33.960 219.755 ;
      RECT 35.050 214.315 35.220 219.755 ;
      RECT 37.750 214.315 37.920 219.755 ;
      RECT 39.010 214.315 39.180 219.755 ;
      RECT 41.710 214.315 41.880 219.755 ;
      RECT 42.970 214.315 43.140 219.755 ;
      RECT 45.670 214.315 45.840 219.755 ;
      RECT 46.930 214.315 47.100 219.755 ;
      RECT 49.630 214.315 49.800 219.755 ;
      RECT 50.890 214.315 51.060 219.755 ;
      RECT 51.520 214.315 51.690 219.755 ;
      RECT 13.360 215.005 13.530 220.085 ;
      RECT 15.340 215.005 15.510 220.485 ;
      RECT 17.320 215.005 17.490 220.085 ;
      RECT 19.300 215.005 19.470 220.485 ;
      RECT 21.280 215.005 21.450 220.085 ;
      RECT 23.260 215.005 23.430 220.485 ;
      RECT 25.240 215.005 25.410 220.085 ;
      RECT 27.220 215.005 27.390 220.485 ;
      RECT 29.200 215.005 29.370 220.085 ;
      RECT 31.180 215.005 31.350 220.485 ;
      RECT 32.440 215.005 32.610 220.485 ;
      RECT 34.420 215.005 34.590 220.085 ;
      RECT 36.400 215.005 36.570 220.485 ;
      RECT 38.380 215.005 38.550 220.085 ;
      RECT 40.360 215.005 40.530 220.485 ;
      RECT 42.340 215.005 42.510 220.085 ;
      RECT 44.320 215.005 44.490 220.485 ;
      RECT 46.300 215.005 46.470 220.085 ;
      RECT 48.280 215.005 48.450 220.485 ;
      RECT 50.260 215.005 50.430 220.085 ;
      RECT 13.030 220.715 50.760 220.885 ;
      RECT 1.900 221.680 52.540 221.850 ;
      RECT 1.260 227.510 59.370 227.680 ;
      RECT 1.260 227.680 1.430 237.920 ;
      RECT 59.200 227.680 59.370 238.090 ;
      RECT 1.900 228.150 58.730 228.320 ;
      RECT 1.900 228.320 2.070 237.280 ;
      RECT 58.560 228.320 58.730 237.450 ;
      RECT 12.440 229.115 57.650 229.285 ;
      RECT 15.160 229.515 15.330 235.355 ;
      RECT 16.720 229.515 16.890 235.355 ;
      RECT 19.720 229.515 19.890 235.355 ;
      RECT 21.280 229.515 21.450 235.355 ;
      RECT 24.280 229.515 24.450 235.355 ;
      RECT 25.840 229.515 26.010 235.355 ;
      RECT 28.840 229.515 29.010 235.355 ;
      RECT 30.400 229.515 30.570 235.355 ;
      RECT 33.400 229.515 33.570 235.355 ;
      RECT 34.960 229.515 35.130 235.355 ;
      RECT 36.520 229.515 36.690 235.355 ;
      RECT 39.520 229.515 39.690 235.355 ;
      RECT 41.080 229.515 41.250 235.355 ;
      RECT 44.080 229.515 44.250 235.355 ;
      RECT 45.640 229.515 45.810 235.355 ;
      RECT 48.640 229.515 48.810 235.355 ;
      RECT 50.200 229.515 50.370 235.355 ;
      RECT 53.200 229.515 53.370 235.355 ;
      RECT 54.760 229.515 54.930 235.355 ;
      RECT 12.100 229.915 12.270 235.355 ;
      RECT 12.880 229.915 13.050 235.355 ;
      RECT 14.440 229.915 14.610 235.355 ;
      RECT 17.440 229.915 17.610 235.355 ;
      RECT 19.000 229.915 19.170 235.355 ;
      RECT 22.000 229.915 22.170 235.355 ;
      RECT 23.560 229.915 23.730 235.355 ;
      RECT 26.560 229.915 26.730 235.355 ;
      RECT 28.120 229.915 28.290 235.355 ;
      RECT 31.120 229.915 31.290 235.355 ;
      RECT 32.680 229.915 32.850 235.355 ;
      RECT 37.240 229.915 37.410 235.355 ;
      RECT 38.800 229.915 38.970 235.355 ;
      RECT 41.800 229.915 41.970 235.355 ;
      RECT 43.360 229.915 43.530 235.355 ;
      RECT 46.360 229.915 46.530 235.355 ;
      RECT 47.920 229.915 48.090 235.355 ;
      RECT 50.920 229.915 51.090 235.355 ;
      RECT 52.480 229.915 52.650 235.355 ;
      RECT 55.480 229.915 55.650 235.355 ;
      RECT 57.040 229.915 57.210 235.355 ;
      RECT 57.820 229.915 57.990 235.355 ;
      RECT 13.660 230.605 13.830 235.685 ;
      RECT 15.940 230.605 16.110 236.085 ;
      RECT 18.220 230.605 18.390 235.685 ;
      RECT 20.500 230.605 20.670 236.085 ;
      RECT 22.780 230.605 22.950 235.685 ;
      RECT 25.060 230.605 25.230 236.085 ;
      RECT 27.340 230.605 27.510 235.685 ;
      RECT 29.620 230.605 29.790 236.085 ;
      RECT 31.900 230.605 32.070 235.685 ;
      RECT 34.180 230.605 34.350 236.085 ;
      RECT 35.740 230.605 35.910 236.085 ;
      RECT 38.020 230.605 38.190 235.685 ;
      RECT 40.300 230.605 40.470 236.085 ;
      RECT 42.580 230.605 42.750 235.685 ;
      RECT 44.860 230.605 45.030 236.085 ;
      RECT 47.140 230.605 47.310 235.685 ;
      RECT 49.420 230.605 49.590 236.085 ;
      RECT 51.700 230.605 51.870 235.685 ;
      RECT 53.980 230.605 54.150 236.085 ;
      RECT 56.260 230.605 56.430 235.685 ;
      RECT 13.120 236.315 56.970 236.485 ;
      RECT 1.900 237.280 58.560 237.450 ;
      RECT 1.260 237.920 59.200 238.090 ;
      RECT 1.900 243.750 21.750 243.920 ;
      RECT 1.900 243.920 2.070 248.080 ;
      RECT 21.580 243.920 21.750 248.250 ;
      RECT 16.740 244.715 20.470 244.885 ;
      RECT 16.380 245.115 16.550 246.095 ;
      RECT 12.100 245.765 12.270 246.485 ;
      RECT 20.660 245.765 20.830 246.885 ;
      RECT 12.460 247.115 16.190 247.285 ;
      RECT 1.900 248.080 21.580 248.250 ;
      RECT 1.900 250.550 31.640 250.720 ;
      RECT 1.900 250.720 2.070 256.080 ;
      RECT 31.470 250.720 31.640 256.250 ;
      RECT 12.470 251.515 30.140 251.685 ;
      RECT 12.100 251.915 12.270 253.610 ;
      RECT 14.380 251.915 14.550 253.610 ;
      RECT 18.940 251.915 19.110 253.610 ;
      RECT 23.500 251.915 23.670 253.610 ;
      RECT 28.060 251.915 28.230 253.610 ;
      RECT 30.340 251.915 30.510 253.610 ;
      RECT 16.660 252.600 16.830 254.085 ;
      RECT 21.220 252.600 21.390 254.485 ;
      RECT 25.780 252.600 25.950 254.885 ;
      RECT 14.680 255.115 27.930 255.285 ;
      RECT 1.900 256.080 31.470 256.250 ;
      RECT 1.900 258.550 21.750 258.720 ;
      RECT 1.900 258.720 2.070 262.880 ;
      RECT 21.580 258.720 21.750 263.050 ;
      RECT 16.740 259.515 20.470 259.685 ;
      RECT 16.380 259.915 16.550 260.895 ;
      RECT 12.100 260.565 12.270 261.285 ;
      RECT 20.660 260.565 20.830 261.685 ;
      RECT 12.460 261.915 16.190 262.085 ;
      RECT 1.900 262.880 21.580 263.050 ;
      RECT 1.900 265.350 29.920 265.520 ;
      RECT 1.900 265.520 2.070 270.080 ;
      RECT 29.750 265.520 29.920 270.250 ;
      RECT 20.700 266.315 28.510 266.485 ;
      RECT 20.380 266.715 20.550 268.285 ;
      RECT 12.100 267.275 12.270 268.485 ;
      RECT 28.660 267.275 28.830 268.885 ;
      RECT 12.420 269.115 20.230 269.285 ;
      RECT 1.900 270.080 29.750 270.250 ;
      RECT 1.900 272.550 20.890 272.720 ;
      RECT 1.900 272.720 2.070 279.280 ;
      RECT 20.720 272.720 20.890 279.450 ;
      RECT 14.660 273.115 14.830 277.325 ;
      RECT 17.220 273.115 17.390 277.325 ;
      RECT 12.100 273.595 12.270 277.685 ;
      RECT 13.380 273.595 13.550 277.685 ;
      RECT 15.940 273.595 16.110 278.085 ;
      RECT 18.500 273.595 18.670 277.685 ;
      RECT 19.780 273.595 19.950 277.685 ;
      RECT 12.460 278.315 19.590 278.485 ;
      RECT 1.900 279.280 20.720 279.450 ;
      RECT 1.900 281.750 20.890 281.920 ;
      RECT 1.900 281.920 2.070 286.480 ;
      RECT 20.720 281.920 20.890 286.650 ;
      RECT 14.660 282.315 14.830 284.675 ;
      RECT 17.220 282.315 17.390 284.675 ;
      RECT 12.100 282.645 12.270 284.885 ;
      RECT 13.380 282.645 13.550 284.885 ;
      RECT 15.940 282.645 16.110 285.285 ;
      RECT 18.500 282.645 18.670 284.885 ;
      RECT 19.780 282.645 19.950 284.885 ;
      RECT 12.460 285.515 19.590 285.685 ;
      RECT 1.900 286.480 20.720 286.650 ;
      RECT 1.900 288.950 26.910 289.120 ;
      RECT 1.900 289.120 2.070 295.680 ;
      RECT 26.740 289.120 26.910 295.850 ;
      RECT 16.660 289.515 16.830 293.725 ;
      RECT 21.220 289.515 21.390 293.725 ;
      RECT 12.100 289.995 12.270 294.085 ;
      RECT 14.380 289.995 14.550 294.085 ;
      RECT 18.940 289.995 19.110 294.485 ;
      RECT 23.500 289.995 23.670 294.085 ;
      RECT 25.780 289.995 25.950 294.085 ;
      RECT 12.400 294.715 25.650 294.885 ;
      RECT 1.900 295.680 26.740 295.850 ;
      RECT 1.900 298.150 22.180 298.320 ;
      RECT 1.900 298.320 2.070 302.880 ;
      RECT 22.010 298.320 22.180 303.050 ;
      RECT 12.330 299.115 21.160 299.285 ;
      RECT 12.100 299.515 12.270 301.210 ;
      RECT 14.380 299.515 14.550 301.210 ;
      RECT 18.940 299.515 19.110 301.210 ;
      RECT 21.220 299.515 21.390 301.210 ;
      RECT 16.660 300.200 16.830 301.685 ;
      RECT 14.710 301.915 18.780 302.085 ;
      RECT 1.900 302.880 22.010 303.050 ;
      RECT 1.900 305.350 18.310 305.520 ;
      RECT 1.900 305.520 2.070 312.880 ;
      RECT 18.140 305.520 18.310 313.050 ;
      RECT 12.370 306.315 17.120 306.485 ;
      RECT 12.100 306.715 12.270 311.145 ;
      RECT 13.380 306.715 13.550 311.145 ;
      RECT 15.940 306.715 16.110 311.145 ;
      RECT 17.220 306.715 17.390 311.145 ;
      RECT 14.660 307.415 14.830 311.285 ;
      RECT 13.730 311.915 15.760 312.085 ;
      RECT 1.900 312.880 18.140 313.050 ;
      RECT 0.610 315.350 55.720 315.520 ;
      RECT 0.610 315.520 0.780 342.880 ;
      RECT 55.550 315.520 55.720 343.050 ;
      RECT 1.900 316.950 54.430 317.120 ;
      RECT 1.900 317.120 2.070 330.480 ;
      RECT 54.260 317.120 54.430 330.650 ;
      RECT 12.480 317.915 52.930 318.085 ;
      RECT 12.100 318.315 12.270 328.805 ;
      RECT 14.380 318.315 14.550 328.805 ;
      RECT 18.940 318.315 19.110 328.805 ;
      RECT 23.500 318.315 23.670 328.805 ;
      RECT 28.060 318.315 28.230 328.805 ;
      RECT 32.620 318.315 32.790 328.805 ;
      RECT 37.180 318.315 37.350 328.805 ;
      RECT 41.740 318.315 41.910 328.805 ;
      RECT 46.300 318.315 46.470 328.805 ;
      RECT 50.860 318.315 51.030 328.805 ;
      RECT 53.140 318.315 53.310 328.805 ;
      RECT 16.660 318.955 16.830 328.885 ;
      RECT 21.220 318.955 21.390 329.285 ;
      RECT 25.780 318.955 25.950 328.885 ;
      RECT 30.340 318.955 30.510 329.285 ;
      RECT 34.900 318.955 35.070 329.285 ;
      RECT 39.460 318.955 39.630 328.885 ;
      RECT 44.020 318.955 44.190 329.285 ;
      RECT 48.580 318.955 48.750 328.885 ;
      RECT 14.690 329.515 50.720 329.685 ;
      RECT 1.900 330.480 54.260 330.650 ;
      RECT 1.900 332.950 20.890 333.120 ;
      RECT 1.900 333.120 2.070 341.280 ;
      RECT 20.720 333.120 20.890 341.450 ;
      RECT 12.350 333.915 19.820 334.085 ;
      RECT 12.100 334.315 12.270 339.755 ;
      RECT 12.880 334.315 13.050 339.755 ;
      RECT 14.440 334.315 14.610 339.755 ;
      RECT 16.000 334.315 16.170 339.755 ;
      RECT 17.560 334.315 17.730 339.755 ;
      RECT 19.120 334.315 19.290 339.755 ;
      RECT 19.900 334.315 20.070 339.755 ;
      RECT 13.660 335.005 13.830 340.085 ;
      RECT 15.220 335.005 15.390 340.085 ;
      RECT 16.780 335.005 16.950 340.085 ;
      RECT 18.340 335.005 18.510 340.085 ;
      RECT 13.200 340.315 18.970 340.485 ;
      RECT 1.900 341.280 20.720 341.450 ;
      RECT 0.610 342.880 55.550 343.050 ;
    LAYER met1 ;
      RECT 1.855 0.505 40.715 0.765 ;
      RECT 1.855 0.765 2.115 7.235 ;
      RECT 40.455 0.765 40.715 7.495 ;
      RECT 11.140 1.470 39.330 1.730 ;
      RECT 11.140 1.870 39.690 2.130 ;
      RECT 10.720 5.070 35.130 5.330 ;
      RECT 10.300 5.470 30.570 5.730 ;
      RECT 9.880 5.870 26.025 6.130 ;
      RECT 10.720 6.270 36.990 6.530 ;
      RECT 1.855 7.235 40.455 7.495 ;
      RECT 1.855 9.705 26.955 9.965 ;
      RECT 1.855 9.965 2.115 14.835 ;
      RECT 26.695 9.965 26.955 15.095 ;
      RECT 11.140 10.670 25.650 10.930 ;
      RECT 11.140 11.070 26.010 11.330 ;
      RECT 9.460 13.070 16.905 13.330 ;
      RECT 9.040 13.470 21.465 13.730 ;
      RECT 10.720 13.870 23.490 14.130 ;
      RECT 1.855 14.835 26.695 15.095 ;
      RECT 1.855 17.305 17.925 17.565 ;
      RECT 1.855 17.565 2.115 25.635 ;
      RECT 17.665 17.565 17.925 25.895 ;
      RECT 9.880 18.270 16.470 18.530 ;
      RECT 9.880 18.670 17.010 18.930 ;
      RECT 9.880 24.270 15.450 24.530 ;
      RECT 8.620 24.670 15.930 24.930 ;
      RECT 1.855 25.635 17.665 25.895 ;
      RECT 1.855 28.105 17.925 28.365 ;
      RECT 1.855 28.365 2.115 36.435 ;
      RECT 17.665 28.365 17.925 36.695 ;
      RECT 9.040 29.070 16.470 29.330 ;
      RECT 9.040 29.470 17.010 29.730 ;
      RECT 8.200 35.070 15.450 35.330 ;
      RECT 8.620 35.470 15.930 35.730 ;
      RECT 1.855 36.435 17.665 36.695 ;
      RECT 1.855 38.905 22.225 39.165 ;
      RECT 1.855 39.165 2.115 42.835 ;
      RECT 21.965 39.165 22.225 43.095 ;
      RECT 11.140 39.870 21.210 40.130 ;
      RECT 11.140 40.270 21.450 40.530 ;
      RECT 8.620 41.470 16.905 41.730 ;
      RECT 8.620 41.870 18.690 42.130 ;
      RECT 1.855 42.835 21.965 43.095 ;
      RECT 1.855 45.305 22.225 45.565 ;
      RECT 1.855 45.565 2.115 49.235 ;
      RECT 21.965 45.565 22.225 49.495 ;
      RECT 11.140 46.270 21.210 46.530 ;
      RECT 11.140 46.670 21.450 46.930 ;
      RECT 7.780 47.870 16.905 48.130 ;
      RECT 10.720 48.270 18.690 48.530 ;
      RECT 1.855 49.235 21.965 49.495 ;
      RECT 1.855 51.705 21.795 51.965 ;
      RECT 1.855 51.965 2.115 56.035 ;
      RECT 21.535 51.965 21.795 56.295 ;
      RECT 7.360 52.670 20.370 52.930 ;
      RECT 7.780 53.070 16.625 53.330 ;
      RECT 7.780 54.270 12.345 54.530 ;
      RECT 6.940 54.670 20.905 54.930 ;
      RECT 9.880 55.070 16.090 55.330 ;
      RECT 1.855 56.035 21.535 56.295 ;
      RECT 1.855 58.505 20.935 58.765 ;
      RECT 1.855 58.765 2.115 63.235 ;
      RECT 20.675 58.765 20.935 63.495 ;
      RECT 8.200 59.070 17.450 59.330 ;
      RECT 7.780 61.470 20.010 61.730 ;
      RECT 6.940 61.870 16.185 62.130 ;
      RECT 7.780 62.270 19.590 62.530 ;
      RECT 1.855 63.235 20.675 63.495 ;
      RECT 1.855 65.705 36.415 65.965 ;
      RECT 1.855 65.965 2.115 80.035 ;
      RECT 36.155 65.965 36.415 80.295 ;
      RECT 8.200 66.670 34.830 66.930 ;
      RECT 8.200 67.070 35.370 67.330 ;
      RECT 7.780 77.470 14.905 77.730 ;
      RECT 7.360 77.870 30.250 78.130 ;
      RECT 9.880 78.270 27.690 78.530 ;
      RECT 8.620 78.670 32.825 78.930 ;
      RECT 6.940 79.070 33.750 79.330 ;
      RECT 1.855 80.035 36.155 80.295 ;
      RECT 1.855 82.505 18.355 82.765 ;
      RECT 1.855 82.765 2.115 88.035 ;
      RECT 18.095 82.765 18.355 88.295 ;
      RECT 8.200 83.470 17.050 83.730 ;
      RECT 8.200 83.870 17.450 84.130 ;
      RECT 9.460 86.270 14.905 86.530 ;
      RECT 9.460 87.070 15.790 87.330 ;
      RECT 1.855 88.035 18.095 88.295 ;
      RECT 1.855 90.505 17.925 90.765 ;
      RECT 1.855 90.765 2.115 98.835 ;
      RECT 17.665 90.765 17.925 99.095 ;
      RECT 7.780 91.470 16.470 91.730 ;
      RECT 7.780 91.870 17.010 92.130 ;
      RECT 11.140 97.470 15.450 97.730 ;
      RECT 9.460 97.870 15.930 98.130 ;
      RECT 1.855 98.835 17.665 99.095 ;
      RECT 0.565 101.305 37.275 101.565 ;
      RECT 0.565 101.565 0.825 128.035 ;
      RECT 37.015 101.565 37.275 128.295 ;
      RECT 1.855 102.505 17.925 102.765 ;
      RECT 1.855 102.765 2.115 110.835 ;
      RECT 17.665 102.765 17.925 111.095 ;
      RECT 9.460 103.470 16.470 103.730 ;
      RECT 9.460 103.870 17.010 104.130 ;
      RECT 8.620 109.470 15.450 109.730 ;
      RECT 6.520 109.870 15.930 110.130 ;
      RECT 1.855 110.835 17.665 111.095 ;
      RECT 1.855 113.305 35.985 113.565 ;
      RECT 1.855 113.565 2.115 126.835 ;
      RECT 35.725 113.565 35.985 127.095 ;
      RECT 11.140 114.270 34.710 114.530 ;
      RECT 11.140 114.670 35.130 114.930 ;
      RECT 6.100 125.070 30.570 125.330 ;
      RECT 9.460 125.470 26.010 125.730 ;
      RECT 5.680 125.870 32.370 126.130 ;
      RECT 1.855 126.835 35.725 127.095 ;
      RECT 0.565 128.035 37.015 128.295 ;
      RECT 1.855 130.505 18.355 130.765 ;
      RECT 1.855 130.765 2.115 136.035 ;
      RECT 18.095 130.765 18.355 136.295 ;
      RECT 11.140 131.470 17.050 131.730 ;
      RECT 11.140 131.870 17.450 132.130 ;
      RECT 6.520 134.270 14.905 134.530 ;
      RECT 5.260 135.070 15.790 135.330 ;
      RECT 1.855 136.035 18.095 136.295 ;
      RECT 1.855 138.505 18.355 138.765 ;
      RECT 1.855 138.765 2.115 152.035 ;
      RECT 18.095 138.765 18.355 152.295 ;
      RECT 8.200 139.470 17.050 139.730 ;
      RECT 8.200 139.870 17.450 140.130 ;
      RECT 6.520 150.270 14.905 150.530 ;
      RECT 6.940 151.070 15.790 151.330 ;
      RECT 1.855 152.035 18.095 152.295 ;
      RECT 1.855 154.505 26.955 154.765 ;
      RECT 1.855 154.765 2.115 159.235 ;
      RECT 26.695 154.765 26.955 159.495 ;
      RECT 11.140 155.070 21.450 155.330 ;
      RECT 6.520 157.470 26.010 157.730 ;
      RECT 5.260 157.870 19.185 158.130 ;
      RECT 6.520 158.270 25.650 158.530 ;
      RECT 1.855 159.235 26.695 159.495 ;
      RECT 1.855 161.705 20.935 161.965 ;
      RECT 1.855 161.965 2.115 165.235 ;
      RECT 20.675 161.965 20.935 165.495 ;
      RECT 11.140 162.270 17.450 162.530 ;
      RECT 4.420 163.470 20.010 163.730 ;
      RECT 5.680 163.870 16.185 164.130 ;
      RECT 4.420 164.270 19.590 164.530 ;
      RECT 1.855 165.235 20.675 165.495 ;
      RECT 1.855 167.705 20.935 167.965 ;
      RECT 1.855 167.965 2.115 171.235 ;
      RECT 20.675 167.965 20.935 171.495 ;
      RECT 11.140 168.270 17.450 168.530 ;
      RECT 4.000 169.470 20.010 169.730 ;
      RECT 4.840 169.870 16.185 170.130 ;
      RECT 4.000 170.270 19.590 170.530 ;
      RECT 1.855 171.235 20.675 171.495 ;
      RECT 1.855 173.705 23.515 173.965 ;
      RECT 1.855 173.965 2.115 187.635 ;
      RECT 23.255 173.965 23.515 187.895 ;
      RECT 8.200 174.670 22.130 174.930 ;
      RECT 8.200 175.070 22.570 175.330 ;
      RECT 3.580 185.470 14.905 185.730 ;
      RECT 3.160 185.870 17.465 186.130 ;
      RECT 2.740 186.270 20.025 186.530 ;
      RECT 6.940 186.670 20.870 186.930 ;
      RECT 1.855 187.635 23.255 187.895 ;
      RECT 1.855 190.105 17.925 190.365 ;
      RECT 1.855 190.365 2.115 195.635 ;
      RECT 17.665 190.365 17.925 195.895 ;
      RECT 6.100 191.070 16.470 191.330 ;
      RECT 3.580 191.470 14.625 191.730 ;
      RECT 6.520 193.870 12.345 194.130 ;
      RECT 5.260 194.270 16.905 194.530 ;
      RECT 9.460 194.670 14.190 194.930 ;
      RECT 1.855 195.635 17.665 195.895 ;
      RECT 1.855 198.105 15.775 198.365 ;
      RECT 1.855 198.365 2.115 202.835 ;
      RECT 15.515 198.365 15.775 203.095 ;
      RECT 10.300 199.070 14.430 199.330 ;
      RECT 3.160 199.470 13.625 199.730 ;
      RECT 4.420 201.070 12.345 201.330 ;
      RECT 5.680 201.470 14.905 201.730 ;
      RECT 6.100 201.870 13.150 202.130 ;
      RECT 1.855 202.835 15.515 203.095 ;
      RECT 1.855 205.305 15.775 205.565 ;
      RECT 1.855 205.565 2.115 210.035 ;
      RECT 15.515 205.565 15.775 210.295 ;
      RECT 9.040 206.270 14.430 206.530 ;
      RECT 2.740 206.670 13.625 206.930 ;
      RECT 4.000 208.270 12.345 208.530 ;
      RECT 4.840 208.670 14.905 208.930 ;
      RECT 10.300 209.070 13.150 209.330 ;
      RECT 1.855 210.035 15.515 210.295 ;
      RECT 1.855 212.505 52.755 212.765 ;
      RECT 1.855 212.765 2.115 221.635 ;
      RECT 52.495 212.765 52.755 221.895 ;
      RECT 4.000 213.470 51.480 213.730 ;
      RECT 3.160 213.870 49.140 214.130 ;
      RECT 4.000 214.270 51.750 214.530 ;
      RECT 10.300 219.870 50.490 220.130 ;
      RECT 6.100 220.270 48.510 220.530 ;
      RECT 4.840 220.670 50.760 220.930 ;
      RECT 1.855 221.635 52.495 221.895 ;
      RECT 1.215 227.465 59.415 227.725 ;
      RECT 1.215 227.725 1.475 237.875 ;
      RECT 59.155 227.725 59.415 238.135 ;
      RECT 1.855 228.105 58.775 228.365 ;
      RECT 1.855 228.365 2.115 237.235 ;
      RECT 58.515 228.365 58.775 237.495 ;
      RECT 4.000 229.070 57.690 229.330 ;
      RECT 3.160 229.470 54.990 229.730 ;
      RECT 4.000 229.870 58.050 230.130 ;
      RECT 7.360 235.470 56.490 235.730 ;
      RECT 10.300 235.870 54.210 236.130 ;
      RECT 9.460 236.270 56.970 236.530 ;
      RECT 1.855 237.235 58.515 237.495 ;
      RECT 1.215 237.875 59.155 238.135 ;
      RECT 1.855 243.705 21.795 243.965 ;
      RECT 1.855 243.965 2.115 248.035 ;
      RECT 21.535 243.965 21.795 248.295 ;
      RECT 7.780 244.670 20.370 244.930 ;
      RECT 6.520 245.070 16.625 245.330 ;
      RECT 5.680 246.270 12.345 246.530 ;
      RECT 9.460 246.670 20.905 246.930 ;
      RECT 7.360 247.070 16.090 247.330 ;
      RECT 1.855 248.035 21.535 248.295 ;
      RECT 1.855 250.505 31.685 250.765 ;
      RECT 1.855 250.765 2.115 256.035 ;
      RECT 31.425 250.765 31.685 256.295 ;
      RECT 11.140 251.470 30.090 251.730 ;
      RECT 11.140 251.870 30.570 252.130 ;
      RECT 6.520 253.870 16.905 254.130 ;
      RECT 4.840 254.270 21.465 254.530 ;
      RECT 6.520 254.670 26.025 254.930 ;
      RECT 10.720 255.070 27.930 255.330 ;
      RECT 1.855 256.035 31.425 256.295 ;
      RECT 1.855 258.505 21.795 258.765 ;
      RECT 1.855 258.765 2.115 262.835 ;
      RECT 21.535 258.765 21.795 263.095 ;
      RECT 7.360 259.470 20.370 259.730 ;
      RECT 4.840 259.870 16.625 260.130 ;
      RECT 7.780 261.070 12.345 261.330 ;
      RECT 4.840 261.470 20.905 261.730 ;
      RECT 10.300 261.870 16.090 262.130 ;
      RECT 1.855 262.835 21.535 263.095 ;
      RECT 1.855 265.305 29.965 265.565 ;
      RECT 1.855 265.565 2.115 270.035 ;
      RECT 29.705 265.565 29.965 270.295 ;
      RECT 10.300 266.270 28.530 266.530 ;
      RECT 6.520 266.670 20.625 266.930 ;
      RECT 6.940 268.270 12.345 268.530 ;
      RECT 4.000 268.670 28.905 268.930 ;
      RECT 3.160 269.070 20.250 269.330 ;
      RECT 1.855 270.035 29.705 270.295 ;
      RECT 1.855 272.505 20.935 272.765 ;
      RECT 1.855 272.765 2.115 279.235 ;
      RECT 20.675 272.765 20.935 279.495 ;
      RECT 8.200 273.070 17.450 273.330 ;
      RECT 5.680 277.470 20.010 277.730 ;
      RECT 9.460 277.870 16.185 278.130 ;
      RECT 5.680 278.270 19.590 278.530 ;
      RECT 1.855 279.235 20.675 279.495 ;
      RECT 1.855 281.705 20.935 281.965 ;
      RECT 1.855 281.965 2.115 286.435 ;
      RECT 20.675 281.965 20.935 286.695 ;
      RECT 8.200 282.270 17.450 282.530 ;
      RECT 7.780 284.670 20.010 284.930 ;
      RECT 4.840 285.070 16.185 285.330 ;
      RECT 7.780 285.470 19.590 285.730 ;
      RECT 1.855 286.435 20.675 286.695 ;
      RECT 1.855 288.905 26.955 289.165 ;
      RECT 1.855 289.165 2.115 295.635 ;
      RECT 26.695 289.165 26.955 295.895 ;
      RECT 8.200 289.470 21.450 289.730 ;
      RECT 6.940 293.870 26.010 294.130 ;
      RECT 4.000 294.270 19.185 294.530 ;
      RECT 6.940 294.670 25.650 294.930 ;
      RECT 1.855 295.635 26.695 295.895 ;
      RECT 1.855 298.105 22.225 298.365 ;
      RECT 1.855 298.365 2.115 302.835 ;
      RECT 21.965 298.365 22.225 303.095 ;
      RECT 11.140 299.070 21.210 299.330 ;
      RECT 11.140 299.470 21.450 299.730 ;
      RECT 9.460 301.470 16.905 301.730 ;
      RECT 10.720 301.870 18.690 302.130 ;
      RECT 1.855 302.835 21.965 303.095 ;
      RECT 1.855 305.305 18.355 305.565 ;
      RECT 1.855 305.565 2.115 312.835 ;
      RECT 18.095 305.565 18.355 313.095 ;
      RECT 8.200 306.270 17.050 306.530 ;
      RECT 8.200 306.670 17.450 306.930 ;
      RECT 9.460 311.070 14.905 311.330 ;
      RECT 4.000 311.870 15.790 312.130 ;
      RECT 1.855 312.835 18.095 313.095 ;
      RECT 0.565 315.305 55.765 315.565 ;
      RECT 0.565 315.565 0.825 342.835 ;
      RECT 55.505 315.565 55.765 343.095 ;
      RECT 1.855 316.905 54.475 317.165 ;
      RECT 1.855 317.165 2.115 330.435 ;
      RECT 54.215 317.165 54.475 330.695 ;
      RECT 8.200 317.870 52.830 318.130 ;
      RECT 8.200 318.270 53.370 318.530 ;
      RECT 10.300 328.670 48.810 328.930 ;
      RECT 3.160 329.070 44.250 329.330 ;
      RECT 4.840 329.470 50.670 329.730 ;
      RECT 1.855 330.435 54.215 330.695 ;
      RECT 1.855 332.905 20.935 333.165 ;
      RECT 1.855 333.165 2.115 341.235 ;
      RECT 20.675 333.165 20.935 341.495 ;
      RECT 3.160 333.870 19.830 334.130 ;
      RECT 3.160 334.270 20.130 334.530 ;
      RECT 8.620 339.870 18.570 340.130 ;
      RECT 9.460 340.270 18.930 340.530 ;
      RECT 1.855 341.235 20.675 341.495 ;
      RECT 0.565 342.835 55.505 343.095 ;
    LAYER met2 ;
      RECT 11.160 0.450 11.440 303.150 ;
      RECT 10.740 5.015 11.020 302.185 ;
      RECT 10.320 5.415 10.600 220.185 ;
      RECT 9.900 5.815 10.180 18.985 ;
      RECT 9.480 13.015 9.760 98.185 ;
      RECT 9.060 13.415 9.340 206.585 ;
      RECT 9.900 24.215 10.180 78.585 ;
      RECT 8.640 24.615 8.920 78.985 ;
      RECT 8.220 35.015 8.500 343.150 ;
      RECT 7.800 47.815 8.080 53.385 ;
      RECT 7.380 52.615 7.660 259.785 ;
      RECT 7.800 54.215 8.080 62.585 ;
      RECT 6.960 54.615 7.240 186.985 ;
      RECT 7.800 77.415 8.080 244.985 ;
      RECT 9.480 103.415 9.760 194.985 ;
      RECT 8.640 109.415 8.920 340.185 ;
      RECT 6.540 109.815 6.820 150.585 ;
      RECT 6.120 125.015 6.400 220.585 ;
      RECT 5.700 125.815 5.980 201.785 ;
      RECT 5.280 135.015 5.560 194.585 ;
      RECT 4.860 155.415 5.140 220.985 ;
      RECT 6.540 157.415 6.820 194.185 ;
      RECT 4.440 163.415 4.720 201.385 ;
      RECT 4.020 169.415 4.300 208.585 ;
      RECT 3.600 185.415 3.880 191.785 ;
      RECT 3.180 185.815 3.460 199.785 ;
      RECT 2.760 186.215 3.040 206.985 ;
      RECT 9.480 203.015 9.760 278.185 ;
      RECT 4.020 212.450 4.300 237.550 ;
      RECT 3.180 213.815 3.460 229.785 ;
      RECT 10.320 235.815 10.600 328.985 ;
      RECT 6.540 245.015 6.820 254.185 ;
      RECT 5.700 246.215 5.980 278.585 ;
      RECT 4.860 254.215 5.140 260.185 ;
      RECT 6.540 254.615 6.820 266.985 ;
      RECT 7.800 261.015 8.080 285.785 ;
      RECT 4.860 261.415 5.140 329.785 ;
      RECT 6.960 268.215 7.240 294.985 ;
      RECT 4.020 268.615 4.300 312.185 ;
      RECT 3.180 269.015 3.460 334.585 ;
      RECT 9.480 300.215 9.760 340.585 ;
    LAYER met3 ;
      RECT 30.095 142.660 41.905 152.940 ;
      RECT 6.515 143.035 30.095 143.365 ;
      RECT 5.255 143.835 29.695 144.165 ;
      RECT 0.920 151.835 11.465 152.165 ;
      RECT 0.920 153.435 11.045 153.765 ;
      RECT 30.095 154.260 41.905 164.540 ;
      RECT 10.295 154.635 30.095 154.965 ;
      RECT 4.835 155.435 29.695 155.765 ;
      RECT 26.710 165.860 53.520 191.140 ;
      RECT 8.195 166.235 26.710 166.565 ;
      RECT 6.935 167.035 26.310 167.365 ;
      RECT 0.920 189.035 8.525 189.365 ;
      RECT 21.120 192.660 29.930 199.940 ;
      RECT 6.095 193.035 21.120 193.365 ;
      RECT 5.675 193.835 20.720 194.165 ;
      RECT 55.950 201.860 67.760 212.140 ;
      RECT 7.355 202.235 55.950 202.565 ;
      RECT 9.455 203.035 55.550 203.365 ;
      RECT 0.920 221.835 3.485 222.165 ;
      RECT 0.920 225.035 4.325 225.365 ;
      RECT 0.920 225.835 8.945 226.165 ;
      RECT 30.150 283.060 43.960 295.340 ;
      RECT 10.295 283.435 30.150 283.765 ;
      RECT 4.835 284.235 29.750 284.565 ;
      RECT 25.365 299.860 39.175 312.140 ;
      RECT 9.455 300.235 25.365 300.565 ;
      RECT 3.995 301.035 24.965 301.365 ;
    LAYER met4 ;
      RECT 32.000 143.035 41.530 152.565 ;
      RECT 29.340 143.835 32.000 144.165 ;
      RECT 32.000 154.635 41.530 164.165 ;
      RECT 29.340 155.435 32.000 155.765 ;
      RECT 28.515 166.135 53.245 190.865 ;
      RECT 25.955 167.035 28.515 167.365 ;
      RECT 22.925 192.935 29.655 199.665 ;
      RECT 20.365 193.835 22.925 194.165 ;
      RECT 57.855 202.235 67.385 211.765 ;
      RECT 55.195 203.035 57.855 203.365 ;
      RECT 32.055 283.435 43.585 294.965 ;
      RECT 29.395 284.235 32.055 284.565 ;
      RECT 27.270 300.235 38.800 311.765 ;
      RECT 24.610 301.035 27.270 301.365 ;
  END
END cccii_p

END LIBRARY
