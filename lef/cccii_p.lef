# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 66.220 BY 371.600 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.260 203.035 0.920 203.365 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.260 165.835 0.920 166.165 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 250.235 0.920 250.565 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 247.035 0.920 247.365 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 249.035 0.920 249.365 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 167.435 0.920 167.765 ;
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
      RECT 1.900 45.350 63.030 45.520 ;
      RECT 1.900 45.520 2.070 49.680 ;
      RECT 62.860 45.520 63.030 49.850 ;
      RECT 12.380 46.315 61.670 46.485 ;
      RECT 12.100 46.715 12.270 47.695 ;
      RECT 20.380 46.715 20.550 47.695 ;
      RECT 36.940 46.715 37.110 47.695 ;
      RECT 53.500 46.715 53.670 47.695 ;
      RECT 61.780 46.715 61.950 47.695 ;
      RECT 28.660 47.365 28.830 48.085 ;
      RECT 45.220 47.365 45.390 48.485 ;
      RECT 20.710 48.715 53.340 48.885 ;
      RECT 1.900 49.680 62.860 49.850 ;
      RECT 1.900 52.150 18.310 52.320 ;
      RECT 1.900 52.320 2.070 56.080 ;
      RECT 18.140 52.320 18.310 56.250 ;
      RECT 12.370 53.115 17.120 53.285 ;
      RECT 12.100 53.515 12.270 54.495 ;
      RECT 13.380 53.515 13.550 54.495 ;
      RECT 15.940 53.515 16.110 54.495 ;
      RECT 17.220 53.515 17.390 54.495 ;
      RECT 14.660 54.165 14.830 54.885 ;
      RECT 13.730 55.115 15.760 55.285 ;
      RECT 1.900 56.080 18.140 56.250 ;
      RECT 1.900 58.550 22.180 58.720 ;
      RECT 1.900 58.720 2.070 62.480 ;
      RECT 22.010 58.720 22.180 62.650 ;
      RECT 12.330 59.515 21.160 59.685 ;
      RECT 12.100 59.915 12.270 60.955 ;
      RECT 14.380 59.915 14.550 60.955 ;
      RECT 18.940 59.915 19.110 60.955 ;
      RECT 21.220 59.915 21.390 60.955 ;
      RECT 16.660 60.625 16.830 61.285 ;
      RECT 14.710 61.515 18.780 61.685 ;
      RECT 1.900 62.480 22.010 62.650 ;
      RECT 1.900 64.950 21.750 65.120 ;
      RECT 1.900 65.120 2.070 69.280 ;
      RECT 21.580 65.120 21.750 69.450 ;
      RECT 16.740 65.915 20.470 66.085 ;
      RECT 16.380 66.315 16.550 67.295 ;
      RECT 12.100 66.965 12.270 67.685 ;
      RECT 20.660 66.965 20.830 68.085 ;
      RECT 12.460 68.315 16.190 68.485 ;
      RECT 1.900 69.280 21.580 69.450 ;
      RECT 1.900 71.750 20.890 71.920 ;
      RECT 1.900 71.920 2.070 76.480 ;
      RECT 20.720 71.920 20.890 76.650 ;
      RECT 14.660 72.315 14.830 74.675 ;
      RECT 17.220 72.315 17.390 74.675 ;
      RECT 12.100 72.645 12.270 74.885 ;
      RECT 13.380 72.645 13.550 74.885 ;
      RECT 15.940 72.645 16.110 75.285 ;
      RECT 18.500 72.645 18.670 74.885 ;
      RECT 19.780 72.645 19.950 74.885 ;
      RECT 12.460 75.515 19.590 75.685 ;
      RECT 1.900 76.480 20.720 76.650 ;
      RECT 1.900 78.950 38.950 79.120 ;
      RECT 1.900 79.120 2.070 93.680 ;
      RECT 38.780 79.120 38.950 93.850 ;
      RECT 12.410 79.915 37.560 80.085 ;
      RECT 12.100 80.315 12.270 90.805 ;
      RECT 13.380 80.315 13.550 90.805 ;
      RECT 15.940 80.315 16.110 90.805 ;
      RECT 18.500 80.315 18.670 90.805 ;
      RECT 21.060 80.315 21.230 90.805 ;
      RECT 23.620 80.315 23.790 90.805 ;
      RECT 26.180 80.315 26.350 90.805 ;
      RECT 28.740 80.315 28.910 90.805 ;
      RECT 31.300 80.315 31.470 90.805 ;
      RECT 33.860 80.315 34.030 90.805 ;
      RECT 36.420 80.315 36.590 90.805 ;
      RECT 37.700 80.315 37.870 90.805 ;
      RECT 14.660 80.955 14.830 90.885 ;
      RECT 17.220 80.955 17.390 91.285 ;
      RECT 19.780 80.955 19.950 91.685 ;
      RECT 22.340 80.955 22.510 91.285 ;
      RECT 24.900 80.955 25.070 91.285 ;
      RECT 27.460 80.955 27.630 91.685 ;
      RECT 30.020 80.955 30.190 91.285 ;
      RECT 32.580 80.955 32.750 92.085 ;
      RECT 35.140 80.955 35.310 92.485 ;
      RECT 13.770 92.715 36.200 92.885 ;
      RECT 1.900 93.680 38.780 93.850 ;
      RECT 1.900 96.150 18.310 96.320 ;
      RECT 1.900 96.320 2.070 101.680 ;
      RECT 18.140 96.320 18.310 101.850 ;
      RECT 12.370 97.115 17.120 97.285 ;
      RECT 12.100 97.515 12.270 100.095 ;
      RECT 13.380 97.515 13.550 100.095 ;
      RECT 15.940 97.515 16.110 100.095 ;
      RECT 17.220 97.515 17.390 100.095 ;
      RECT 14.660 98.065 14.830 100.095 ;
      RECT 13.730 100.715 15.760 100.885 ;
      RECT 1.900 101.680 18.140 101.850 ;
      RECT 1.900 104.150 17.880 104.320 ;
      RECT 1.900 104.320 2.070 112.480 ;
      RECT 17.710 104.320 17.880 112.650 ;
      RECT 12.490 105.115 16.560 105.285 ;
      RECT 12.100 105.515 12.270 110.955 ;
      RECT 12.880 105.515 13.050 110.955 ;
      RECT 14.440 105.515 14.610 110.955 ;
      RECT 16.000 105.515 16.170 110.955 ;
      RECT 16.780 105.515 16.950 110.955 ;
      RECT 13.660 106.205 13.830 111.285 ;
      RECT 15.220 106.205 15.390 111.285 ;
      RECT 13.170 111.515 15.880 111.685 ;
      RECT 1.900 112.480 17.710 112.650 ;
      RECT 1.900 114.950 30.350 115.120 ;
      RECT 1.900 115.120 2.070 119.280 ;
      RECT 30.180 115.120 30.350 119.450 ;
      RECT 12.420 115.915 29.070 116.085 ;
      RECT 12.100 116.315 12.270 117.885 ;
      RECT 16.380 116.315 16.550 117.885 ;
      RECT 24.940 116.315 25.110 117.885 ;
      RECT 29.220 116.315 29.390 117.885 ;
      RECT 20.660 116.875 20.830 118.085 ;
      RECT 16.670 118.315 24.820 118.485 ;
      RECT 1.900 119.280 30.180 119.450 ;
      RECT 0.610 121.750 39.380 121.920 ;
      RECT 0.610 121.920 0.780 148.480 ;
      RECT 39.210 121.920 39.380 148.650 ;
      RECT 1.900 122.950 17.880 123.120 ;
      RECT 1.900 123.120 2.070 131.280 ;
      RECT 17.710 123.120 17.880 131.450 ;
      RECT 12.490 123.915 16.560 124.085 ;
      RECT 12.100 124.315 12.270 129.755 ;
      RECT 12.880 124.315 13.050 129.755 ;
      RECT 14.440 124.315 14.610 129.755 ;
      RECT 16.000 124.315 16.170 129.755 ;
      RECT 16.780 124.315 16.950 129.755 ;
      RECT 13.660 125.005 13.830 130.085 ;
      RECT 15.220 125.005 15.390 130.085 ;
      RECT 13.170 130.315 15.880 130.485 ;
      RECT 1.900 131.280 17.710 131.450 ;
      RECT 1.900 133.750 38.090 133.920 ;
      RECT 1.900 133.920 2.070 147.280 ;
      RECT 37.920 133.920 38.090 147.450 ;
      RECT 12.430 134.715 36.900 134.885 ;
      RECT 12.100 135.115 12.270 145.605 ;
      RECT 14.380 135.115 14.550 145.605 ;
      RECT 18.940 135.115 19.110 145.605 ;
      RECT 19.660 135.115 19.830 145.605 ;
      RECT 24.220 135.115 24.390 145.605 ;
      RECT 24.940 135.115 25.110 145.605 ;
      RECT 29.500 135.115 29.670 145.605 ;
      RECT 30.220 135.115 30.390 145.605 ;
      RECT 34.780 135.115 34.950 145.605 ;
      RECT 37.060 135.115 37.230 145.605 ;
      RECT 16.660 135.755 16.830 145.685 ;
      RECT 21.940 135.755 22.110 146.085 ;
      RECT 27.220 135.755 27.390 146.085 ;
      RECT 32.500 135.755 32.670 145.685 ;
      RECT 14.640 146.315 34.690 146.485 ;
      RECT 1.900 147.280 37.920 147.450 ;
      RECT 0.610 148.480 39.210 148.650 ;
      RECT 1.900 150.950 18.310 151.120 ;
      RECT 1.900 151.120 2.070 156.480 ;
      RECT 18.140 151.120 18.310 156.650 ;
      RECT 12.370 151.915 17.120 152.085 ;
      RECT 12.100 152.315 12.270 154.895 ;
      RECT 13.380 152.315 13.550 154.895 ;
      RECT 15.940 152.315 16.110 154.895 ;
      RECT 17.220 152.315 17.390 154.895 ;
      RECT 14.660 152.865 14.830 154.895 ;
      RECT 13.730 155.515 15.760 155.685 ;
      RECT 1.900 156.480 18.140 156.650 ;
      RECT 1.900 158.950 18.310 159.120 ;
      RECT 1.900 159.120 2.070 172.480 ;
      RECT 18.140 159.120 18.310 172.650 ;
      RECT 12.370 159.915 17.120 160.085 ;
      RECT 12.100 160.315 12.270 170.805 ;
      RECT 13.380 160.315 13.550 170.805 ;
      RECT 15.940 160.315 16.110 170.805 ;
      RECT 17.220 160.315 17.390 170.805 ;
      RECT 14.660 160.955 14.830 170.885 ;
      RECT 13.730 171.515 15.760 171.685 ;
      RECT 1.900 172.480 18.140 172.650 ;
      RECT 1.900 174.950 35.940 175.120 ;
      RECT 1.900 175.120 2.070 180.480 ;
      RECT 35.770 175.120 35.940 180.650 ;
      RECT 12.370 175.915 34.800 176.085 ;
      RECT 12.100 176.315 12.270 178.895 ;
      RECT 14.380 176.315 14.550 178.895 ;
      RECT 18.940 176.315 19.110 178.895 ;
      RECT 23.500 176.315 23.670 178.895 ;
      RECT 28.060 176.315 28.230 178.895 ;
      RECT 32.620 176.315 32.790 178.895 ;
      RECT 34.900 176.315 35.070 178.895 ;
      RECT 16.660 176.865 16.830 178.895 ;
      RECT 21.220 176.865 21.390 179.285 ;
      RECT 25.780 176.865 25.950 179.285 ;
      RECT 30.340 176.865 30.510 178.895 ;
      RECT 14.750 179.515 32.420 179.685 ;
      RECT 1.900 180.480 35.770 180.650 ;
      RECT 1.900 182.950 26.050 183.120 ;
      RECT 1.900 183.120 2.070 187.680 ;
      RECT 25.880 183.120 26.050 187.850 ;
      RECT 12.470 183.915 24.700 184.085 ;
      RECT 12.100 184.315 12.270 185.885 ;
      RECT 13.380 184.315 13.550 185.885 ;
      RECT 15.940 184.315 16.110 185.885 ;
      RECT 18.500 184.315 18.670 185.885 ;
      RECT 21.060 184.315 21.230 185.885 ;
      RECT 23.620 184.315 23.790 185.885 ;
      RECT 24.900 184.315 25.070 185.885 ;
      RECT 14.660 184.875 14.830 186.085 ;
      RECT 17.220 184.875 17.390 186.485 ;
      RECT 19.780 184.875 19.950 186.485 ;
      RECT 22.340 184.875 22.510 186.085 ;
      RECT 13.660 186.715 23.510 186.885 ;
      RECT 1.900 187.680 25.880 187.850 ;
      RECT 1.900 190.150 20.890 190.320 ;
      RECT 1.900 190.320 2.070 193.680 ;
      RECT 20.720 190.320 20.890 193.850 ;
      RECT 14.660 190.715 14.830 192.065 ;
      RECT 17.220 190.715 17.390 192.065 ;
      RECT 12.100 191.055 12.270 192.085 ;
      RECT 13.380 191.055 13.550 192.085 ;
      RECT 15.940 191.055 16.110 192.485 ;
      RECT 18.500 191.055 18.670 192.085 ;
      RECT 19.780 191.055 19.950 192.085 ;
      RECT 12.460 192.715 19.590 192.885 ;
      RECT 1.900 193.680 20.720 193.850 ;
      RECT 1.900 196.150 23.470 196.320 ;
      RECT 1.900 196.320 2.070 210.080 ;
      RECT 23.300 196.320 23.470 210.250 ;
      RECT 12.380 197.115 22.230 197.285 ;
      RECT 12.100 197.515 12.270 208.005 ;
      RECT 13.380 197.515 13.550 208.005 ;
      RECT 15.940 197.515 16.110 208.005 ;
      RECT 18.500 197.515 18.670 208.005 ;
      RECT 21.060 197.515 21.230 208.005 ;
      RECT 22.340 197.515 22.510 208.005 ;
      RECT 14.660 198.155 14.830 208.085 ;
      RECT 17.220 198.155 17.390 208.485 ;
      RECT 19.780 198.155 19.950 208.885 ;
      RECT 13.740 209.115 20.870 209.285 ;
      RECT 1.900 210.080 23.300 210.250 ;
      RECT 1.900 212.550 17.880 212.720 ;
      RECT 1.900 212.720 2.070 220.080 ;
      RECT 17.710 212.720 17.880 220.250 ;
      RECT 14.760 213.515 16.450 213.685 ;
      RECT 14.380 213.915 14.550 218.345 ;
      RECT 12.100 214.615 12.270 218.485 ;
      RECT 16.660 214.615 16.830 218.885 ;
      RECT 12.480 219.115 14.170 219.285 ;
      RECT 1.900 220.080 17.710 220.250 ;
      RECT 1.900 222.550 15.730 222.720 ;
      RECT 1.900 222.720 2.070 228.080 ;
      RECT 15.560 222.720 15.730 228.250 ;
      RECT 13.770 223.515 14.440 223.685 ;
      RECT 13.380 223.915 13.550 226.495 ;
      RECT 12.100 224.465 12.270 226.495 ;
      RECT 14.660 224.465 14.830 226.885 ;
      RECT 12.490 227.115 13.160 227.285 ;
      RECT 1.900 228.080 15.560 228.250 ;
      RECT 1.900 230.550 15.730 230.720 ;
      RECT 1.900 230.720 2.070 235.280 ;
      RECT 15.560 230.720 15.730 235.450 ;
      RECT 13.770 231.515 14.440 231.685 ;
      RECT 13.380 231.915 13.550 233.485 ;
      RECT 12.100 232.475 12.270 233.685 ;
      RECT 14.660 232.475 14.830 234.085 ;
      RECT 12.490 234.315 13.160 234.485 ;
      RECT 1.900 235.280 15.560 235.450 ;
      RECT 1.900 237.750 52.710 237.920 ;
      RECT 1.900 237.920 2.070 246.880 ;
      RECT 52.540 237.920 52.710 247.050 ;
      RECT 12.350 238.715 51.440 238.885 ;
      RECT 14.710 239.115 14.880 244.955 ;
      RECT 15.970 239.115 16.140 244.955 ;
      RECT 18.670 239.115 18.840 244.955 ;
      RECT 19.930 239.115 20.100 244.955 ;
      RECT 22.630 239.115 22.800 244.955 ;
      RECT 23.890 239.115 24.060 244.955 ;
      RECT 26.590 239.115 26.760 244.955 ;
      RECT 27.850 239.115 28.020 244.955 ;
      RECT 30.550 239.115 30.720 244.955 ;
      RECT 31.810 239.115 31.980 244.955 ;
      RECT 33.070 239.115 33.240 244.955 ;
      RECT 35.770 239.115 35.940 244.955 ;
      RECT 37.030 239.115 37.200 244.955 ;
      RECT 39.730 239.115 39.900 244.955 ;
      RECT 40.990 239.115 41.160 244.955 ;
      RECT 43.690 239.115 43.860 244.955 ;
      RECT 44.950 239.115 45.120 244.955 ;
      RECT 47.650 239.115 47.820 244.955 ;
      RECT 48.910 239.115 49.080 244.955 ;
      RECT 12.100 239.515 12.270 244.955 ;
      RECT 12.730 239.515 12.900 244.955 ;
      RECT 13.990 239.515 14.160 244.955 ;
      RECT 16.690 239.515 16.860 244.955 ;
      RECT 17.950 239.515 18.120 244.955 ;
      RECT 20.650 239.515 20.820 244.955 ;
      RECT 21.910 239.515 22.080 244.955 ;
      RECT 24.610 239.515 24.780 244.955 ;
      RECT 25.870 239.515 26.040 244.955 ;
      RECT 28.570 239.515 28.740 244.955 ;
      RECT 29.830 239.515 30.000 244.955 ;
      RECT 33.790 239.515 33.960 244.955 ;
      RECT 35.050 239.515 35.220 244.955 ;
      RECT 37.750 239.515 37.920 244.955 ;
      RECT 39.010 239.515 39.180 244.955 ;
      RECT 41.710 239.515 41.880 244.955 ;
      RECT 42.970 239.515 43.140 244.955 ;
      RECT 45.670 239.515 45.840 244.955 ;
      RECT 46.930 239.515 47.100 244.955 ;
      RECT 49.630 239.515 49.800 244.955 ;
      RECT 50.890 239.515 51.060 244.955 ;
      RECT 51.520 239.515 51.690 244.955 ;
      RECT 13.360 240.205 13.530 245.285 ;
      RECT 15.340 240.205 15.510 245.685 ;
      RECT 17.320 240.205 17.490 245.285 ;
      RECT 19.300 240.205 19.470 245.685 ;
      RECT 21.280 240.205 21.450 245.285 ;
      RECT 23.260 240.205 23.430 245.685 ;
      RECT 25.240 240.205 25.410 245.285 ;
      RECT 27.220 240.205 27.390 245.685 ;
      RECT 29.200 240.205 29.370 245.285 ;
      RECT 31.180 240.205 31.350 245.685 ;
      RECT 32.440 240.205 32.610 245.685 ;
      RECT 34.420 240.205 34.590 245.285 ;
      RECT 36.400 240.205 36.570 245.685 ;
      RECT 38.380 240.205 38.550 245.285 ;
      RECT 40.360 240.205 40.530 245.685 ;
      RECT 42.340 240.205 42.510 245.285 ;
      RECT 44.320 240.205 44.490 245.685 ;
      RECT 46.300 240.205 46.470 245.285 ;
      RECT 48.280 240.205 48.450 245.685 ;
      RECT 50.260 240.205 50.430 245.285 ;
      RECT 13.030 245.915 50.760 246.085 ;
      RECT 1.900 246.880 52.540 247.050 ;
      RECT 1.260 252.710 59.370 252.880 ;
      RECT 1.260 252.880 1.430 263.120 ;
      RECT 59.200 252.880 59.370 263.290 ;
      RECT 1.900 253.350 58.730 253.520 ;
      RECT 1.900 253.520 2.070 262.480 ;
      RECT 58.560 253.520 58.730 262.650 ;
      RECT 12.440 254.315 57.650 254.485 ;
      RECT 15.160 254.715 15.330 260.555 ;
      RECT 16.720 254.715 16.890 260.555 ;
      RECT 19.720 254.715 19.890 260.555 ;
      RECT 21.280 254.715 21.450 260.555 ;
      RECT 24.280 254.715 24.450 260.555 ;
      RECT 25.840 254.715 26.010 260.555 ;
      RECT 28.840 254.715 29.010 260.555 ;
      RECT 30.400 254.715 30.570 260.555 ;
      RECT 33.400 254.715 33.570 260.555 ;
      RECT 34.960 254.715 35.130 260.555 ;
      RECT 36.520 254.715 36.690 260.555 ;
      RECT 39.520 254.715 39.690 260.555 ;
      RECT 41.080 254.715 41.250 260.555 ;
      RECT 44.080 254.715 44.250 260.555 ;
      RECT 45.640 254.715 45.810 260.555 ;
      RECT 48.640 254.715 48.810 260.555 ;
      RECT 50.200 254.715 50.370 260.555 ;
      RECT 53.200 254.715 53.370 260.555 ;
      RECT 54.760 254.715 54.930 260.555 ;
      RECT 12.100 255.115 12.270 260.555 ;
      RECT 12.880 255.115 13.050 260.555 ;
      RECT 14.440 255.115 14.610 260.555 ;
      RECT 17.440 255.115 17.610 260.555 ;
      RECT 19.000 255.115 19.170 260.555 ;
      RECT 22.000 255.115 22.170 260.555 ;
      RECT 23.560 255.115 23.730 260.555 ;
      RECT 26.560 255.115 26.730 260.555 ;
      RECT 28.120 255.115 28.290 260.555 ;
      RECT 31.120 255.115 31.290 260.555 ;
      RECT 32.680 255.115 32.850 260.555 ;
      RECT 37.240 255.115 37.410 260.555 ;
      RECT 38.800 255.115 38.970 260.555 ;
      RECT 41.800 255.115 41.970 260.555 ;
      RECT 43.360 255.115 43.530 260.555 ;
      RECT 46.360 255.115 46.530 260.555 ;
      RECT 47.920 255.115 48.090 260.555 ;
      RECT 50.920 255.115 51.090 260.555 ;
      RECT 52.480 255.115 52.650 260.555 ;
      RECT 55.480 255.115 55.650 260.555 ;
      RECT 57.040 255.115 57.210 260.555 ;
      RECT 57.820 255.115 57.990 260.555 ;
      RECT 13.660 255.805 13.830 260.885 ;
      RECT 15.940 255.805 16.110 261.285 ;
      RECT 18.220 255.805 18.390 260.885 ;
      RECT 20.500 255.805 20.670 261.285 ;
      RECT 22.780 255.805 22.950 260.885 ;
      RECT 25.060 255.805 25.230 261.285 ;
      RECT 27.340 255.805 27.510 260.885 ;
      RECT 29.620 255.805 29.790 261.285 ;
      RECT 31.900 255.805 32.070 260.885 ;
      RECT 34.180 255.805 34.350 261.285 ;
      RECT 35.740 255.805 35.910 261.285 ;
      RECT 38.020 255.805 38.190 260.885 ;
      RECT 40.300 255.805 40.470 261.285 ;
      RECT 42.580 255.805 42.750 260.885 ;
      RECT 44.860 255.805 45.030 261.285 ;
      RECT 47.140 255.805 47.310 260.885 ;
      RECT 49.420 255.805 49.590 261.285 ;
      RECT 51.700 255.805 51.870 260.885 ;
      RECT 53.980 255.805 54.150 261.285 ;
      RECT 56.260 255.805 56.430 260.885 ;
      RECT 13.120 261.515 56.970 261.685 ;
      RECT 1.900 262.480 58.560 262.650 ;
      RECT 1.260 263.120 59.200 263.290 ;
      RECT 1.900 268.950 21.750 269.120 ;
      RECT 1.900 269.120 2.070 273.280 ;
      RECT 21.580 269.120 21.750 273.450 ;
      RECT 16.740 269.915 20.470 270.085 ;
      RECT 16.380 270.315 16.550 271.295 ;
      RECT 12.100 270.965 12.270 271.685 ;
      RECT 20.660 270.965 20.830 272.085 ;
      RECT 12.460 272.315 16.190 272.485 ;
      RECT 1.900 273.280 21.580 273.450 ;
      RECT 1.900 275.750 31.640 275.920 ;
      RECT 1.900 275.920 2.070 281.280 ;
      RECT 31.470 275.920 31.640 281.450 ;
      RECT 12.470 276.715 30.140 276.885 ;
      RECT 12.100 277.115 12.270 278.810 ;
      RECT 14.380 277.115 14.550 278.810 ;
      RECT 18.940 277.115 19.110 278.810 ;
      RECT 23.500 277.115 23.670 278.810 ;
      RECT 28.060 277.115 28.230 278.810 ;
      RECT 30.340 277.115 30.510 278.810 ;
      RECT 16.660 277.800 16.830 279.285 ;
      RECT 21.220 277.800 21.390 279.685 ;
      RECT 25.780 277.800 25.950 280.085 ;
      RECT 14.680 280.315 27.930 280.485 ;
      RECT 1.900 281.280 31.470 281.450 ;
      RECT 1.900 283.750 21.750 283.920 ;
      RECT 1.900 283.920 2.070 288.480 ;
      RECT 21.580 283.920 21.750 288.650 ;
      RECT 16.740 284.715 20.470 284.885 ;
      RECT 16.380 285.115 16.550 286.685 ;
      RECT 12.100 285.675 12.270 286.885 ;
      RECT 20.660 285.675 20.830 287.285 ;
      RECT 12.460 287.515 16.190 287.685 ;
      RECT 1.900 288.480 21.580 288.650 ;
      RECT 1.900 290.950 29.920 291.120 ;
      RECT 1.900 291.120 2.070 296.480 ;
      RECT 29.750 291.120 29.920 296.650 ;
      RECT 20.700 291.915 28.510 292.085 ;
      RECT 20.380 292.315 20.550 294.895 ;
      RECT 12.100 292.865 12.270 294.895 ;
      RECT 28.660 292.865 28.830 295.285 ;
      RECT 12.420 295.515 20.230 295.685 ;
      RECT 1.900 296.480 29.750 296.650 ;
      RECT 1.900 298.950 20.890 299.120 ;
      RECT 1.900 299.120 2.070 305.680 ;
      RECT 20.720 299.120 20.890 305.850 ;
      RECT 14.660 299.515 14.830 303.725 ;
      RECT 17.220 299.515 17.390 303.725 ;
      RECT 12.100 299.995 12.270 304.085 ;
      RECT 13.380 299.995 13.550 304.085 ;
      RECT 15.940 299.995 16.110 304.485 ;
      RECT 18.500 299.995 18.670 304.085 ;
      RECT 19.780 299.995 19.950 304.085 ;
      RECT 12.460 304.715 19.590 304.885 ;
      RECT 1.900 305.680 20.720 305.850 ;
      RECT 1.900 308.150 26.050 308.320 ;
      RECT 1.900 308.320 2.070 313.680 ;
      RECT 25.880 308.320 26.050 313.850 ;
      RECT 12.470 309.115 24.700 309.285 ;
      RECT 12.100 309.515 12.270 312.095 ;
      RECT 13.380 309.515 13.550 312.095 ;
      RECT 15.940 309.515 16.110 312.095 ;
      RECT 18.500 309.515 18.670 312.095 ;
      RECT 21.060 309.515 21.230 312.095 ;
      RECT 23.620 309.515 23.790 312.095 ;
      RECT 24.900 309.515 25.070 312.095 ;
      RECT 14.660 310.065 14.830 312.095 ;
      RECT 17.220 310.065 17.390 312.485 ;
      RECT 19.780 310.065 19.950 312.485 ;
      RECT 22.340 310.065 22.510 312.095 ;
      RECT 13.660 312.715 23.510 312.885 ;
      RECT 1.900 313.680 25.880 313.850 ;
      RECT 1.900 316.150 35.940 316.320 ;
      RECT 1.900 316.320 2.070 323.680 ;
      RECT 35.770 316.320 35.940 323.850 ;
      RECT 12.370 317.115 34.800 317.285 ;
      RECT 12.100 317.515 12.270 321.945 ;
      RECT 14.380 317.515 14.550 321.945 ;
      RECT 18.940 317.515 19.110 321.945 ;
      RECT 23.500 317.515 23.670 321.945 ;
      RECT 28.060 317.515 28.230 321.945 ;
      RECT 32.620 317.515 32.790 321.945 ;
      RECT 34.900 317.515 35.070 321.945 ;
      RECT 16.660 318.215 16.830 322.085 ;
      RECT 21.220 318.215 21.390 322.485 ;
      RECT 25.780 318.215 25.950 322.485 ;
      RECT 30.340 318.215 30.510 322.085 ;
      RECT 14.750 322.715 32.420 322.885 ;
      RECT 1.900 323.680 35.770 323.850 ;
      RECT 1.900 326.150 22.180 326.320 ;
      RECT 1.900 326.320 2.070 330.880 ;
      RECT 22.010 326.320 22.180 331.050 ;
      RECT 12.330 327.115 21.160 327.285 ;
      RECT 12.100 327.515 12.270 329.210 ;
      RECT 14.380 327.515 14.550 329.210 ;
      RECT 18.940 327.515 19.110 329.210 ;
      RECT 21.220 327.515 21.390 329.210 ;
      RECT 16.660 328.200 16.830 329.685 ;
      RECT 14.710 329.915 18.780 330.085 ;
      RECT 1.900 330.880 22.010 331.050 ;
      RECT 1.900 333.350 18.310 333.520 ;
      RECT 1.900 333.520 2.070 340.880 ;
      RECT 18.140 333.520 18.310 341.050 ;
      RECT 12.370 334.315 17.120 334.485 ;
      RECT 12.100 334.715 12.270 339.145 ;
      RECT 13.380 334.715 13.550 339.145 ;
      RECT 15.940 334.715 16.110 339.145 ;
      RECT 17.220 334.715 17.390 339.145 ;
      RECT 14.660 335.415 14.830 339.285 ;
      RECT 13.730 339.915 15.760 340.085 ;
      RECT 1.900 340.880 18.140 341.050 ;
      RECT 0.610 343.350 60.450 343.520 ;
      RECT 0.610 343.520 0.780 370.880 ;
      RECT 60.280 343.520 60.450 371.050 ;
      RECT 1.900 344.950 59.160 345.120 ;
      RECT 1.900 345.120 2.070 358.480 ;
      RECT 58.990 345.120 59.160 358.650 ;
      RECT 12.450 345.915 58.000 346.085 ;
      RECT 12.100 346.315 12.270 356.805 ;
      RECT 14.380 346.315 14.550 356.805 ;
      RECT 18.940 346.315 19.110 356.805 ;
      RECT 19.660 346.315 19.830 356.805 ;
      RECT 24.220 346.315 24.390 356.805 ;
      RECT 24.940 346.315 25.110 356.805 ;
      RECT 29.500 346.315 29.670 356.805 ;
      RECT 30.220 346.315 30.390 356.805 ;
      RECT 34.780 346.315 34.950 356.805 ;
      RECT 35.500 346.315 35.670 356.805 ;
      RECT 40.060 346.315 40.230 356.805 ;
      RECT 40.780 346.315 40.950 356.805 ;
      RECT 45.340 346.315 45.510 356.805 ;
      RECT 46.060 346.315 46.230 356.805 ;
      RECT 50.620 346.315 50.790 356.805 ;
      RECT 51.340 346.315 51.510 356.805 ;
      RECT 55.900 346.315 56.070 356.805 ;
      RECT 58.180 346.315 58.350 356.805 ;
      RECT 16.660 346.955 16.830 356.885 ;
      RECT 21.940 346.955 22.110 357.285 ;
      RECT 27.220 346.955 27.390 356.885 ;
      RECT 32.500 346.955 32.670 357.285 ;
      RECT 37.780 346.955 37.950 357.285 ;
      RECT 43.060 346.955 43.230 356.885 ;
      RECT 48.340 346.955 48.510 357.285 ;
      RECT 53.620 346.955 53.790 356.885 ;
      RECT 14.660 357.515 55.790 357.685 ;
      RECT 1.900 358.480 58.990 358.650 ;
      RECT 1.900 360.950 20.890 361.120 ;
      RECT 1.900 361.120 2.070 369.280 ;
      RECT 20.720 361.120 20.890 369.450 ;
      RECT 12.350 361.915 19.820 362.085 ;
      RECT 12.100 362.315 12.270 367.755 ;
      RECT 12.880 362.315 13.050 367.755 ;
      RECT 14.440 362.315 14.610 367.755 ;
      RECT 16.000 362.315 16.170 367.755 ;
      RECT 17.560 362.315 17.730 367.755 ;
      RECT 19.120 362.315 19.290 367.755 ;
      RECT 19.900 362.315 20.070 367.755 ;
      RECT 13.660 363.005 13.830 368.085 ;
      RECT 15.220 363.005 15.390 368.085 ;
      RECT 16.780 363.005 16.950 368.085 ;
      RECT 18.340 363.005 18.510 368.085 ;
      RECT 13.200 368.315 18.970 368.485 ;
      RECT 1.900 369.280 20.720 369.450 ;
      RECT 0.610 370.880 60.280 371.050 ;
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
      RECT 1.855 45.305 63.075 45.565 ;
      RECT 1.855 45.565 2.115 49.635 ;
      RECT 62.815 45.565 63.075 49.895 ;
      RECT 11.140 46.270 61.650 46.530 ;
      RECT 11.140 46.670 62.010 46.930 ;
      RECT 7.780 47.870 28.905 48.130 ;
      RECT 7.360 48.270 45.465 48.530 ;
      RECT 10.720 48.670 53.370 48.930 ;
      RECT 1.855 49.635 62.815 49.895 ;
      RECT 1.855 52.105 18.355 52.365 ;
      RECT 1.855 52.365 2.115 56.035 ;
      RECT 18.095 52.365 18.355 56.295 ;
      RECT 11.140 53.070 17.050 53.330 ;
      RECT 11.140 53.470 17.450 53.730 ;
      RECT 6.940 54.670 14.905 54.930 ;
      RECT 7.360 55.070 15.790 55.330 ;
      RECT 1.855 56.035 18.095 56.295 ;
      RECT 1.855 58.505 22.225 58.765 ;
      RECT 1.855 58.765 2.115 62.435 ;
      RECT 21.965 58.765 22.225 62.695 ;
      RECT 11.140 59.470 21.210 59.730 ;
      RECT 11.140 59.870 21.450 60.130 ;
      RECT 6.520 61.070 16.905 61.330 ;
      RECT 10.720 61.470 18.690 61.730 ;
      RECT 1.855 62.435 21.965 62.695 ;
      RECT 1.855 64.905 21.795 65.165 ;
      RECT 1.855 65.165 2.115 69.235 ;
      RECT 21.535 65.165 21.795 69.495 ;
      RECT 6.100 65.870 20.370 66.130 ;
      RECT 6.520 66.270 16.625 66.530 ;
      RECT 6.520 67.470 12.345 67.730 ;
      RECT 6.940 67.870 20.905 68.130 ;
      RECT 9.880 68.270 16.090 68.530 ;
      RECT 1.855 69.235 21.535 69.495 ;
      RECT 1.855 71.705 20.935 71.965 ;
      RECT 1.855 71.965 2.115 76.435 ;
      RECT 20.675 71.965 20.935 76.695 ;
      RECT 8.200 72.270 17.450 72.530 ;
      RECT 6.520 74.670 20.010 74.930 ;
      RECT 6.940 75.070 16.185 75.330 ;
      RECT 6.520 75.470 19.590 75.730 ;
      RECT 1.855 76.435 20.675 76.695 ;
      RECT 1.855 78.905 38.995 79.165 ;
      RECT 1.855 79.165 2.115 93.635 ;
      RECT 38.735 79.165 38.995 93.895 ;
      RECT 8.200 79.870 37.550 80.130 ;
      RECT 8.200 80.270 37.930 80.530 ;
      RECT 6.520 90.670 14.905 90.930 ;
      RECT 6.100 91.070 30.250 91.330 ;
      RECT 9.880 91.470 27.690 91.730 ;
      RECT 8.620 91.870 32.825 92.130 ;
      RECT 7.780 92.270 35.385 92.530 ;
      RECT 6.940 92.670 36.110 92.930 ;
      RECT 1.855 93.635 38.735 93.895 ;
      RECT 1.855 96.105 18.355 96.365 ;
      RECT 1.855 96.365 2.115 101.635 ;
      RECT 18.095 96.365 18.355 101.895 ;
      RECT 8.200 97.070 17.050 97.330 ;
      RECT 8.200 97.470 17.450 97.730 ;
      RECT 9.460 99.870 14.905 100.130 ;
      RECT 9.460 100.670 15.790 100.930 ;
      RECT 1.855 101.635 18.095 101.895 ;
      RECT 1.855 104.105 17.925 104.365 ;
      RECT 1.855 104.365 2.115 112.435 ;
      RECT 17.665 104.365 17.925 112.695 ;
      RECT 6.520 105.070 16.470 105.330 ;
      RECT 6.520 105.470 17.010 105.730 ;
      RECT 11.140 111.070 15.450 111.330 ;
      RECT 9.460 111.470 15.930 111.730 ;
      RECT 1.855 112.435 17.665 112.695 ;
      RECT 1.855 114.905 30.395 115.165 ;
      RECT 1.855 115.165 2.115 119.235 ;
      RECT 30.135 115.165 30.395 119.495 ;
      RECT 8.200 115.870 28.990 116.130 ;
      RECT 8.200 116.270 29.450 116.530 ;
      RECT 7.360 117.870 20.905 118.130 ;
      RECT 7.780 118.270 24.850 118.530 ;
      RECT 1.855 119.235 30.135 119.495 ;
      RECT 0.565 121.705 39.425 121.965 ;
      RECT 0.565 121.965 0.825 148.435 ;
      RECT 39.165 121.965 39.425 148.695 ;
      RECT 1.855 122.905 17.925 123.165 ;
      RECT 1.855 123.165 2.115 131.235 ;
      RECT 17.665 123.165 17.925 131.495 ;
      RECT 9.460 123.870 16.470 124.130 ;
      RECT 9.460 124.270 17.010 124.530 ;
      RECT 8.620 129.870 15.450 130.130 ;
      RECT 7.780 130.270 15.930 130.530 ;
      RECT 1.855 131.235 17.665 131.495 ;
      RECT 1.855 133.705 38.135 133.965 ;
      RECT 1.855 133.965 2.115 147.235 ;
      RECT 37.875 133.965 38.135 147.495 ;
      RECT 11.140 134.670 36.870 134.930 ;
      RECT 11.140 135.070 37.290 135.330 ;
      RECT 7.360 145.470 32.730 145.730 ;
      RECT 9.460 145.870 27.450 146.130 ;
      RECT 5.680 146.270 34.710 146.530 ;
      RECT 1.855 147.235 37.875 147.495 ;
      RECT 0.565 148.435 39.165 148.695 ;
      RECT 1.855 150.905 18.355 151.165 ;
      RECT 1.855 151.165 2.115 156.435 ;
      RECT 18.095 151.165 18.355 156.695 ;
      RECT 11.140 151.870 17.050 152.130 ;
      RECT 11.140 152.270 17.450 152.530 ;
      RECT 7.780 154.670 14.905 154.930 ;
      RECT 5.260 155.470 15.790 155.730 ;
      RECT 1.855 156.435 18.095 156.695 ;
      RECT 1.855 158.905 18.355 159.165 ;
      RECT 1.855 159.165 2.115 172.435 ;
      RECT 18.095 159.165 18.355 172.695 ;
      RECT 8.200 159.870 17.050 160.130 ;
      RECT 8.200 160.270 17.450 160.530 ;
      RECT 7.780 170.670 14.905 170.930 ;
      RECT 6.940 171.470 15.790 171.730 ;
      RECT 1.855 172.435 18.095 172.695 ;
      RECT 1.855 174.905 35.985 175.165 ;
      RECT 1.855 175.165 2.115 180.435 ;
      RECT 35.725 175.165 35.985 180.695 ;
      RECT 11.140 175.870 34.710 176.130 ;
      RECT 11.140 176.270 35.130 176.530 ;
      RECT 4.840 178.670 30.570 178.930 ;
      RECT 5.260 179.070 26.010 179.330 ;
      RECT 4.840 179.470 32.370 179.730 ;
      RECT 1.855 180.435 35.725 180.695 ;
      RECT 1.855 182.905 26.095 183.165 ;
      RECT 1.855 183.165 2.115 187.635 ;
      RECT 25.835 183.165 26.095 187.895 ;
      RECT 11.140 183.870 24.670 184.130 ;
      RECT 11.140 184.270 25.130 184.530 ;
      RECT 4.420 185.870 22.570 186.130 ;
      RECT 5.680 186.270 20.010 186.530 ;
      RECT 4.420 186.670 23.410 186.930 ;
      RECT 1.855 187.635 25.835 187.895 ;
      RECT 1.855 190.105 20.935 190.365 ;
      RECT 1.855 190.365 2.115 193.635 ;
      RECT 20.675 190.365 20.935 193.895 ;
      RECT 11.140 190.670 17.450 190.930 ;
      RECT 4.000 191.870 20.010 192.130 ;
      RECT 3.580 192.270 16.185 192.530 ;
      RECT 4.000 192.670 19.590 192.930 ;
      RECT 1.855 193.635 20.675 193.895 ;
      RECT 1.855 196.105 23.515 196.365 ;
      RECT 1.855 196.365 2.115 210.035 ;
      RECT 23.255 196.365 23.515 210.295 ;
      RECT 8.200 197.070 22.130 197.330 ;
      RECT 8.200 197.470 22.570 197.730 ;
      RECT 7.780 207.870 14.905 208.130 ;
      RECT 3.160 208.270 17.465 208.530 ;
      RECT 2.740 208.670 20.025 208.930 ;
      RECT 6.940 209.070 20.870 209.330 ;
      RECT 1.855 210.035 23.255 210.295 ;
      RECT 1.855 212.505 17.925 212.765 ;
      RECT 1.855 212.765 2.115 220.035 ;
      RECT 17.665 212.765 17.925 220.295 ;
      RECT 7.360 213.470 16.470 213.730 ;
      RECT 7.780 213.870 14.625 214.130 ;
      RECT 4.840 218.270 12.345 218.530 ;
      RECT 5.260 218.670 16.905 218.930 ;
      RECT 9.460 219.070 14.190 219.330 ;
      RECT 1.855 220.035 17.665 220.295 ;
      RECT 1.855 222.505 15.775 222.765 ;
      RECT 1.855 222.765 2.115 228.035 ;
      RECT 15.515 222.765 15.775 228.295 ;
      RECT 10.300 223.470 14.430 223.730 ;
      RECT 3.160 223.870 13.625 224.130 ;
      RECT 4.420 226.270 12.345 226.530 ;
      RECT 5.680 226.670 14.905 226.930 ;
      RECT 7.360 227.070 13.150 227.330 ;
      RECT 1.855 228.035 15.515 228.295 ;
      RECT 1.855 230.505 15.775 230.765 ;
      RECT 1.855 230.765 2.115 235.235 ;
      RECT 15.515 230.765 15.775 235.495 ;
      RECT 9.040 231.470 14.430 231.730 ;
      RECT 2.740 231.870 13.625 232.130 ;
      RECT 4.000 233.470 12.345 233.730 ;
      RECT 3.580 233.870 14.905 234.130 ;
      RECT 10.300 234.270 13.150 234.530 ;
      RECT 1.855 235.235 15.515 235.495 ;
      RECT 1.855 237.705 52.755 237.965 ;
      RECT 1.855 237.965 2.115 246.835 ;
      RECT 52.495 237.965 52.755 247.095 ;
      RECT 5.260 238.670 51.480 238.930 ;
      RECT 4.420 239.070 49.140 239.330 ;
      RECT 5.260 239.470 51.750 239.730 ;
      RECT 10.300 245.070 50.490 245.330 ;
      RECT 7.360 245.470 48.510 245.730 ;
      RECT 3.580 245.870 50.760 246.130 ;
      RECT 1.855 246.835 52.495 247.095 ;
      RECT 1.215 252.665 59.415 252.925 ;
      RECT 1.215 252.925 1.475 263.075 ;
      RECT 59.155 252.925 59.415 263.335 ;
      RECT 1.855 253.305 58.775 253.565 ;
      RECT 1.855 253.565 2.115 262.435 ;
      RECT 58.515 253.565 58.775 262.695 ;
      RECT 5.260 254.270 57.690 254.530 ;
      RECT 4.420 254.670 54.990 254.930 ;
      RECT 5.260 255.070 58.050 255.330 ;
      RECT 6.100 260.670 56.490 260.930 ;
      RECT 10.300 261.070 54.210 261.330 ;
      RECT 9.460 261.470 56.970 261.730 ;
      RECT 1.855 262.435 58.515 262.695 ;
      RECT 1.215 263.075 59.155 263.335 ;
      RECT 1.855 268.905 21.795 269.165 ;
      RECT 1.855 269.165 2.115 273.235 ;
      RECT 21.535 269.165 21.795 273.495 ;
      RECT 6.520 269.870 20.370 270.130 ;
      RECT 7.780 270.270 16.625 270.530 ;
      RECT 6.940 271.470 12.345 271.730 ;
      RECT 9.460 271.870 20.905 272.130 ;
      RECT 6.100 272.270 16.090 272.530 ;
      RECT 1.855 273.235 21.535 273.495 ;
      RECT 1.855 275.705 31.685 275.965 ;
      RECT 1.855 275.965 2.115 281.235 ;
      RECT 31.425 275.965 31.685 281.495 ;
      RECT 11.140 276.670 30.090 276.930 ;
      RECT 11.140 277.070 30.570 277.330 ;
      RECT 7.780 279.070 16.905 279.330 ;
      RECT 5.260 279.470 21.465 279.730 ;
      RECT 7.780 279.870 26.025 280.130 ;
      RECT 10.720 280.270 27.930 280.530 ;
      RECT 1.855 281.235 31.425 281.495 ;
      RECT 1.855 283.705 21.795 283.965 ;
      RECT 1.855 283.965 2.115 288.435 ;
      RECT 21.535 283.965 21.795 288.695 ;
      RECT 6.100 284.670 20.370 284.930 ;
      RECT 5.260 285.070 16.625 285.330 ;
      RECT 6.100 286.670 12.345 286.930 ;
      RECT 5.260 287.070 20.905 287.330 ;
      RECT 10.300 287.470 16.090 287.730 ;
      RECT 1.855 288.435 21.535 288.695 ;
      RECT 1.855 290.905 29.965 291.165 ;
      RECT 1.855 291.165 2.115 296.435 ;
      RECT 29.705 291.165 29.965 296.695 ;
      RECT 10.300 291.870 28.530 292.130 ;
      RECT 7.780 292.270 20.625 292.530 ;
      RECT 7.780 294.670 12.345 294.930 ;
      RECT 4.420 295.070 28.905 295.330 ;
      RECT 3.580 295.470 20.250 295.730 ;
      RECT 1.855 296.435 29.705 296.695 ;
      RECT 1.855 298.905 20.935 299.165 ;
      RECT 1.855 299.165 2.115 305.635 ;
      RECT 20.675 299.165 20.935 305.895 ;
      RECT 8.200 299.470 17.450 299.730 ;
      RECT 6.940 303.870 20.010 304.130 ;
      RECT 9.460 304.270 16.185 304.530 ;
      RECT 6.940 304.670 19.590 304.930 ;
      RECT 1.855 305.635 20.675 305.895 ;
      RECT 1.855 308.105 26.095 308.365 ;
      RECT 1.855 308.365 2.115 313.635 ;
      RECT 25.835 308.365 26.095 313.895 ;
      RECT 8.200 309.070 24.670 309.330 ;
      RECT 8.200 309.470 25.130 309.730 ;
      RECT 6.100 311.870 22.570 312.130 ;
      RECT 5.260 312.270 20.010 312.530 ;
      RECT 6.100 312.670 23.410 312.930 ;
      RECT 1.855 313.635 25.835 313.895 ;
      RECT 1.855 316.105 35.985 316.365 ;
      RECT 1.855 316.365 2.115 323.635 ;
      RECT 35.725 316.365 35.985 323.895 ;
      RECT 8.200 317.070 34.710 317.330 ;
      RECT 8.200 317.470 35.130 317.730 ;
      RECT 7.780 321.870 30.570 322.130 ;
      RECT 4.420 322.270 26.010 322.530 ;
      RECT 7.780 322.670 32.370 322.930 ;
      RECT 1.855 323.635 35.725 323.895 ;
      RECT 1.855 326.105 22.225 326.365 ;
      RECT 1.855 326.365 2.115 330.835 ;
      RECT 21.965 326.365 22.225 331.095 ;
      RECT 11.140 327.070 21.210 327.330 ;
      RECT 11.140 327.470 21.450 327.730 ;
      RECT 9.460 329.470 16.905 329.730 ;
      RECT 10.720 329.870 18.690 330.130 ;
      RECT 1.855 330.835 21.965 331.095 ;
      RECT 1.855 333.305 18.355 333.565 ;
      RECT 1.855 333.565 2.115 340.835 ;
      RECT 18.095 333.565 18.355 341.095 ;
      RECT 8.200 334.270 17.050 334.530 ;
      RECT 8.200 334.670 17.450 334.930 ;
      RECT 9.460 339.070 14.905 339.330 ;
      RECT 4.420 339.870 15.790 340.130 ;
      RECT 1.855 340.835 18.095 341.095 ;
      RECT 0.565 343.305 60.495 343.565 ;
      RECT 0.565 343.565 0.825 370.835 ;
      RECT 60.235 343.565 60.495 371.095 ;
      RECT 1.855 344.905 59.205 345.165 ;
      RECT 1.855 345.165 2.115 358.435 ;
      RECT 58.945 345.165 59.205 358.695 ;
      RECT 8.200 345.870 58.050 346.130 ;
      RECT 8.200 346.270 58.410 346.530 ;
      RECT 10.300 356.670 53.850 356.930 ;
      RECT 3.580 357.070 48.570 357.330 ;
      RECT 5.260 357.470 55.710 357.730 ;
      RECT 1.855 358.435 58.945 358.695 ;
      RECT 1.855 360.905 20.935 361.165 ;
      RECT 1.855 361.165 2.115 369.235 ;
      RECT 20.675 361.165 20.935 369.495 ;
      RECT 3.580 361.870 19.830 362.130 ;
      RECT 3.580 362.270 20.130 362.530 ;
      RECT 8.620 367.870 18.570 368.130 ;
      RECT 9.460 368.270 18.930 368.530 ;
      RECT 1.855 369.235 20.675 369.495 ;
      RECT 0.565 370.835 60.235 371.095 ;
    LAYER met2 ;
      RECT 11.160 0.450 11.440 331.150 ;
      RECT 10.740 5.015 11.020 330.185 ;
      RECT 10.320 5.415 10.600 245.385 ;
      RECT 9.900 5.815 10.180 18.985 ;
      RECT 9.480 13.015 9.760 111.785 ;
      RECT 9.060 13.415 9.340 231.785 ;
      RECT 9.900 24.215 10.180 91.785 ;
      RECT 8.640 24.615 8.920 92.185 ;
      RECT 8.220 35.015 8.500 371.150 ;
      RECT 7.800 47.815 8.080 118.585 ;
      RECT 7.380 48.215 7.660 118.185 ;
      RECT 6.960 54.615 7.240 209.385 ;
      RECT 6.540 61.015 6.820 66.585 ;
      RECT 6.120 65.815 6.400 284.985 ;
      RECT 6.540 67.415 6.820 75.785 ;
      RECT 6.540 90.615 6.820 270.185 ;
      RECT 9.480 123.815 9.760 219.385 ;
      RECT 8.640 129.815 8.920 368.185 ;
      RECT 7.800 130.215 8.080 182.585 ;
      RECT 7.380 145.415 7.660 245.785 ;
      RECT 5.700 146.215 5.980 226.985 ;
      RECT 5.280 155.415 5.560 218.985 ;
      RECT 4.860 178.615 5.140 218.585 ;
      RECT 4.440 185.815 4.720 226.585 ;
      RECT 4.020 191.815 4.300 233.785 ;
      RECT 3.600 192.215 3.880 246.185 ;
      RECT 7.800 207.815 8.080 214.185 ;
      RECT 3.180 208.215 3.460 224.185 ;
      RECT 2.760 208.615 3.040 232.185 ;
      RECT 9.480 225.415 9.760 304.585 ;
      RECT 5.280 237.650 5.560 262.750 ;
      RECT 4.440 239.015 4.720 254.985 ;
      RECT 10.320 261.015 10.600 356.985 ;
      RECT 7.800 270.215 8.080 279.385 ;
      RECT 6.960 271.415 7.240 304.985 ;
      RECT 5.280 279.415 5.560 285.385 ;
      RECT 7.800 279.815 8.080 292.585 ;
      RECT 6.120 286.615 6.400 312.985 ;
      RECT 5.280 287.015 5.560 357.785 ;
      RECT 7.800 294.615 8.080 322.985 ;
      RECT 4.440 295.015 4.720 340.185 ;
      RECT 3.600 295.415 3.880 362.585 ;
      RECT 9.480 327.815 9.760 368.585 ;
    LAYER met3 ;
      RECT 42.190 89.860 54.000 100.140 ;
      RECT 6.935 90.235 42.190 90.565 ;
      RECT 9.875 91.035 41.790 91.365 ;
      RECT 39.125 155.060 65.935 180.340 ;
      RECT 8.195 155.435 39.125 155.765 ;
      RECT 6.935 156.235 38.725 156.565 ;
      RECT 0.920 165.835 11.465 166.165 ;
      RECT 0.920 167.435 11.045 167.765 ;
      RECT 39.125 181.860 50.935 192.140 ;
      RECT 7.775 182.235 39.125 182.565 ;
      RECT 5.255 183.035 38.725 183.365 ;
      RECT 26.710 193.460 38.520 203.740 ;
      RECT 10.295 193.835 26.710 194.165 ;
      RECT 3.575 194.635 26.310 194.965 ;
      RECT 0.920 203.035 8.525 203.365 ;
      RECT 26.710 205.060 35.520 212.340 ;
      RECT 7.355 205.435 26.710 205.765 ;
      RECT 5.675 206.235 26.310 206.565 ;
      RECT 18.970 224.260 30.780 234.540 ;
      RECT 6.095 224.635 18.970 224.965 ;
      RECT 9.455 225.435 18.570 225.765 ;
      RECT 0.920 247.035 4.745 247.365 ;
      RECT 0.920 249.035 8.945 249.365 ;
      RECT 0.920 250.235 5.585 250.565 ;
      RECT 39.180 309.860 52.990 322.140 ;
      RECT 10.295 310.235 39.180 310.565 ;
      RECT 5.255 311.035 38.780 311.365 ;
      RECT 25.365 327.460 39.175 339.740 ;
      RECT 9.455 327.835 25.365 328.165 ;
      RECT 4.415 328.635 24.965 328.965 ;
    LAYER met4 ;
      RECT 44.095 90.235 53.625 99.765 ;
      RECT 41.435 91.035 44.095 91.365 ;
      RECT 40.930 155.335 65.660 180.065 ;
      RECT 38.370 156.235 40.930 156.565 ;
      RECT 41.030 182.235 50.560 191.765 ;
      RECT 38.370 183.035 41.030 183.365 ;
      RECT 28.615 193.835 38.145 203.365 ;
      RECT 25.955 194.635 28.615 194.965 ;
      RECT 28.515 205.335 35.245 212.065 ;
      RECT 25.955 206.235 28.515 206.565 ;
      RECT 20.875 224.635 30.405 234.165 ;
      RECT 18.215 225.435 20.875 225.765 ;
      RECT 41.085 310.235 52.615 321.765 ;
      RECT 38.425 311.035 41.085 311.365 ;
      RECT 27.270 327.835 38.800 339.365 ;
      RECT 24.610 328.635 27.270 328.965 ;
  END
END cccii_p

END LIBRARY
