# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 67.940 BY 357.600 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.260 196.235 0.920 196.565 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.260 158.635 0.920 158.965 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 239.035 0.920 239.365 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 235.835 0.920 236.165 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 239.835 0.920 240.165 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 160.635 0.920 160.965 ;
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
      RECT 1.900 52.150 22.180 52.320 ;
      RECT 1.900 52.320 2.070 56.080 ;
      RECT 22.010 52.320 22.180 56.250 ;
      RECT 12.330 53.115 21.160 53.285 ;
      RECT 12.100 53.515 12.270 54.555 ;
      RECT 14.380 53.515 14.550 54.555 ;
      RECT 18.940 53.515 19.110 54.555 ;
      RECT 21.220 53.515 21.390 54.555 ;
      RECT 16.660 54.225 16.830 54.885 ;
      RECT 14.710 55.115 18.780 55.285 ;
      RECT 1.900 56.080 22.010 56.250 ;
      RECT 1.900 58.550 21.750 58.720 ;
      RECT 1.900 58.720 2.070 62.880 ;
      RECT 21.580 58.720 21.750 63.050 ;
      RECT 16.740 59.515 20.470 59.685 ;
      RECT 16.380 59.915 16.550 60.895 ;
      RECT 12.100 60.565 12.270 61.285 ;
      RECT 20.660 60.565 20.830 61.685 ;
      RECT 12.460 61.915 16.190 62.085 ;
      RECT 1.900 62.880 21.580 63.050 ;
      RECT 1.900 65.350 20.890 65.520 ;
      RECT 1.900 65.520 2.070 70.080 ;
      RECT 20.720 65.520 20.890 70.250 ;
      RECT 14.660 65.915 14.830 68.275 ;
      RECT 17.220 65.915 17.390 68.275 ;
      RECT 12.100 66.245 12.270 68.485 ;
      RECT 13.380 66.245 13.550 68.485 ;
      RECT 15.940 66.245 16.110 68.885 ;
      RECT 18.500 66.245 18.670 68.485 ;
      RECT 19.780 66.245 19.950 68.485 ;
      RECT 12.460 69.115 19.590 69.285 ;
      RECT 1.900 70.080 20.720 70.250 ;
      RECT 1.900 72.550 38.950 72.720 ;
      RECT 1.900 72.720 2.070 87.280 ;
      RECT 38.780 72.720 38.950 87.450 ;
      RECT 12.410 73.515 37.560 73.685 ;
      RECT 12.100 73.915 12.270 84.405 ;
      RECT 13.380 73.915 13.550 84.405 ;
      RECT 15.940 73.915 16.110 84.405 ;
      RECT 18.500 73.915 18.670 84.405 ;
      RECT 21.060 73.915 21.230 84.405 ;
      RECT 23.620 73.915 23.790 84.405 ;
      RECT 26.180 73.915 26.350 84.405 ;
      RECT 28.740 73.915 28.910 84.405 ;
      RECT 31.300 73.915 31.470 84.405 ;
      RECT 33.860 73.915 34.030 84.405 ;
      RECT 36.420 73.915 36.590 84.405 ;
      RECT 37.700 73.915 37.870 84.405 ;
      RECT 14.660 74.555 14.830 84.485 ;
      RECT 17.220 74.555 17.390 84.885 ;
      RECT 19.780 74.555 19.950 85.285 ;
      RECT 22.340 74.555 22.510 84.885 ;
      RECT 24.900 74.555 25.070 84.885 ;
      RECT 27.460 74.555 27.630 85.285 ;
      RECT 30.020 74.555 30.190 84.885 ;
      RECT 32.580 74.555 32.750 85.685 ;
      RECT 35.140 74.555 35.310 86.085 ;
      RECT 13.770 86.315 36.200 86.485 ;
      RECT 1.900 87.280 38.780 87.450 ;
      RECT 1.900 89.750 18.310 89.920 ;
      RECT 1.900 89.920 2.070 95.280 ;
      RECT 18.140 89.920 18.310 95.450 ;
      RECT 12.370 90.715 17.120 90.885 ;
      RECT 12.100 91.115 12.270 93.695 ;
      RECT 13.380 91.115 13.550 93.695 ;
      RECT 15.940 91.115 16.110 93.695 ;
      RECT 17.220 91.115 17.390 93.695 ;
      RECT 14.660 91.665 14.830 93.695 ;
      RECT 13.730 94.315 15.760 94.485 ;
      RECT 1.900 95.280 18.140 95.450 ;
      RECT 1.900 97.750 17.880 97.920 ;
      RECT 1.900 97.920 2.070 106.080 ;
      RECT 17.710 97.920 17.880 106.250 ;
      RECT 12.490 98.715 16.560 98.885 ;
      RECT 12.100 99.115 12.270 104.555 ;
      RECT 12.880 99.115 13.050 104.555 ;
      RECT 14.440 99.115 14.610 104.555 ;
      RECT 16.000 99.115 16.170 104.555 ;
      RECT 16.780 99.115 16.950 104.555 ;
      RECT 13.660 99.805 13.830 104.885 ;
      RECT 15.220 99.805 15.390 104.885 ;
      RECT 13.170 105.115 15.880 105.285 ;
      RECT 1.900 106.080 17.710 106.250 ;
      RECT 1.900 108.550 30.350 108.720 ;
      RECT 1.900 108.720 2.070 112.880 ;
      RECT 30.180 108.720 30.350 113.050 ;
      RECT 12.420 109.515 29.070 109.685 ;
      RECT 12.100 109.915 12.270 111.485 ;
      RECT 16.380 109.915 16.550 111.485 ;
      RECT 24.940 109.915 25.110 111.485 ;
      RECT 29.220 109.915 29.390 111.485 ;
      RECT 20.660 110.475 20.830 111.685 ;
      RECT 16.670 111.915 24.820 112.085 ;
      RECT 1.900 112.880 30.180 113.050 ;
      RECT 0.610 115.350 39.380 115.520 ;
      RECT 0.610 115.520 0.780 142.080 ;
      RECT 39.210 115.520 39.380 142.250 ;
      RECT 1.900 116.550 17.880 116.720 ;
      RECT 1.900 116.720 2.070 124.880 ;
      RECT 17.710 116.720 17.880 125.050 ;
      RECT 12.490 117.515 16.560 117.685 ;
      RECT 12.100 117.915 12.270 123.355 ;
      RECT 12.880 117.915 13.050 123.355 ;
      RECT 14.440 117.915 14.610 123.355 ;
      RECT 16.000 117.915 16.170 123.355 ;
      RECT 16.780 117.915 16.950 123.355 ;
      RECT 13.660 118.605 13.830 123.685 ;
      RECT 15.220 118.605 15.390 123.685 ;
      RECT 13.170 123.915 15.880 124.085 ;
      RECT 1.900 124.880 17.710 125.050 ;
      RECT 1.900 127.350 38.090 127.520 ;
      RECT 1.900 127.520 2.070 140.880 ;
      RECT 37.920 127.520 38.090 141.050 ;
      RECT 12.430 128.315 36.900 128.485 ;
      RECT 12.100 128.715 12.270 139.205 ;
      RECT 14.380 128.715 14.550 139.205 ;
      RECT 18.940 128.715 19.110 139.205 ;
      RECT 19.660 128.715 19.830 139.205 ;
      RECT 24.220 128.715 24.390 139.205 ;
      RECT 24.940 128.715 25.110 139.205 ;
      RECT 29.500 128.715 29.670 139.205 ;
      RECT 30.220 128.715 30.390 139.205 ;
      RECT 34.780 128.715 34.950 139.205 ;
      RECT 37.060 128.715 37.230 139.205 ;
      RECT 16.660 129.355 16.830 139.285 ;
      RECT 21.940 129.355 22.110 139.685 ;
      RECT 27.220 129.355 27.390 139.685 ;
      RECT 32.500 129.355 32.670 139.285 ;
      RECT 14.640 139.915 34.690 140.085 ;
      RECT 1.900 140.880 37.920 141.050 ;
      RECT 0.610 142.080 39.210 142.250 ;
      RECT 1.900 144.550 18.310 144.720 ;
      RECT 1.900 144.720 2.070 150.080 ;
      RECT 18.140 144.720 18.310 150.250 ;
      RECT 12.370 145.515 17.120 145.685 ;
      RECT 12.100 145.915 12.270 148.495 ;
      RECT 13.380 145.915 13.550 148.495 ;
      RECT 15.940 145.915 16.110 148.495 ;
      RECT 17.220 145.915 17.390 148.495 ;
      RECT 14.660 146.465 14.830 148.495 ;
      RECT 13.730 149.115 15.760 149.285 ;
      RECT 1.900 150.080 18.140 150.250 ;
      RECT 1.900 152.550 18.310 152.720 ;
      RECT 1.900 152.720 2.070 166.080 ;
      RECT 18.140 152.720 18.310 166.250 ;
      RECT 12.370 153.515 17.120 153.685 ;
      RECT 12.100 153.915 12.270 164.405 ;
      RECT 13.380 153.915 13.550 164.405 ;
      RECT 15.940 153.915 16.110 164.405 ;
      RECT 17.220 153.915 17.390 164.405 ;
      RECT 14.660 154.555 14.830 164.485 ;
      RECT 13.730 165.115 15.760 165.285 ;
      RECT 1.900 166.080 18.140 166.250 ;
      RECT 1.900 168.550 26.910 168.720 ;
      RECT 1.900 168.720 2.070 173.280 ;
      RECT 26.740 168.720 26.910 173.450 ;
      RECT 16.660 169.115 16.830 171.475 ;
      RECT 21.220 169.115 21.390 171.475 ;
      RECT 12.100 169.445 12.270 171.685 ;
      RECT 14.380 169.445 14.550 171.685 ;
      RECT 18.940 169.445 19.110 172.085 ;
      RECT 23.500 169.445 23.670 171.685 ;
      RECT 25.780 169.445 25.950 171.685 ;
      RECT 12.400 172.315 25.650 172.485 ;
      RECT 1.900 173.280 26.740 173.450 ;
      RECT 1.900 175.750 20.890 175.920 ;
      RECT 1.900 175.920 2.070 179.280 ;
      RECT 20.720 175.920 20.890 179.450 ;
      RECT 14.660 176.315 14.830 177.665 ;
      RECT 17.220 176.315 17.390 177.665 ;
      RECT 12.100 176.655 12.270 177.685 ;
      RECT 13.380 176.655 13.550 177.685 ;
      RECT 15.940 176.655 16.110 178.085 ;
      RECT 18.500 176.655 18.670 177.685 ;
      RECT 19.780 176.655 19.950 177.685 ;
      RECT 12.460 178.315 19.590 178.485 ;
      RECT 1.900 179.280 20.720 179.450 ;
      RECT 1.900 181.750 20.890 181.920 ;
      RECT 1.900 181.920 2.070 185.280 ;
      RECT 20.720 181.920 20.890 185.450 ;
      RECT 14.660 182.315 14.830 183.665 ;
      RECT 17.220 182.315 17.390 183.665 ;
      RECT 12.100 182.655 12.270 183.685 ;
      RECT 13.380 182.655 13.550 183.685 ;
      RECT 15.940 182.655 16.110 184.085 ;
      RECT 18.500 182.655 18.670 183.685 ;
      RECT 19.780 182.655 19.950 183.685 ;
      RECT 12.460 184.315 19.590 184.485 ;
      RECT 1.900 185.280 20.720 185.450 ;
      RECT 1.900 187.750 23.470 187.920 ;
      RECT 1.900 187.920 2.070 201.680 ;
      RECT 23.300 187.920 23.470 201.850 ;
      RECT 12.380 188.715 22.230 188.885 ;
      RECT 12.100 189.115 12.270 199.605 ;
      RECT 13.380 189.115 13.550 199.605 ;
      RECT 15.940 189.115 16.110 199.605 ;
      RECT 18.500 189.115 18.670 199.605 ;
      RECT 21.060 189.115 21.230 199.605 ;
      RECT 22.340 189.115 22.510 199.605 ;
      RECT 14.660 189.755 14.830 199.685 ;
      RECT 17.220 189.755 17.390 200.085 ;
      RECT 19.780 189.755 19.950 200.485 ;
      RECT 13.740 200.715 20.870 200.885 ;
      RECT 1.900 201.680 23.300 201.850 ;
      RECT 1.900 204.150 17.880 204.320 ;
      RECT 1.900 204.320 2.070 209.680 ;
      RECT 17.710 204.320 17.880 209.850 ;
      RECT 14.760 205.115 16.450 205.285 ;
      RECT 14.380 205.515 14.550 208.095 ;
      RECT 12.100 206.065 12.270 208.095 ;
      RECT 16.660 206.065 16.830 208.485 ;
      RECT 12.480 208.715 14.170 208.885 ;
      RECT 1.900 209.680 17.710 209.850 ;
      RECT 1.900 212.150 15.730 212.320 ;
      RECT 1.900 212.320 2.070 216.880 ;
      RECT 15.560 212.320 15.730 217.050 ;
      RECT 13.770 213.115 14.440 213.285 ;
      RECT 13.380 213.515 13.550 215.085 ;
      RECT 12.100 214.075 12.270 215.285 ;
      RECT 14.660 214.075 14.830 215.685 ;
      RECT 12.490 215.915 13.160 216.085 ;
      RECT 1.900 216.880 15.560 217.050 ;
      RECT 1.900 219.350 15.730 219.520 ;
      RECT 1.900 219.520 2.070 224.080 ;
      RECT 15.560 219.520 15.730 224.250 ;
      RECT 13.770 220.315 14.440 220.485 ;
      RECT 13.380 220.715 13.550 222.285 ;
      RECT 12.100 221.275 12.270 222.485 ;
      RECT 14.660 221.275 14.830 222.885 ;
      RECT 12.490 223.115 13.160 223.285 ;
      RECT 1.900 224.080 15.560 224.250 ;
      RECT 1.900 226.550 52.710 226.720 ;
      RECT 1.900 226.720 2.070 235.680 ;
      RECT 52.540 226.720 52.710 235.850 ;
      RECT 12.350 227.515 51.440 227.685 ;
      RECT 14.710 227.915 14.880 233.755 ;
      RECT 15.970 227.915 16.140 233.755 ;
      RECT 18.670 227.915 18.840 233.755 ;
      RECT 19.930 227.915 20.100 233.755 ;
      RECT 22.630 227.915 22.800 233.755 ;
      RECT 23.890 227.915 24.060 233.755 ;
      RECT 26.590 227.915 26.760 233.755 ;
      RECT 27.850 227.915 28.020 233.755 ;
      RECT 30.550 227.915 30.720 233.755 ;
      RECT 31.810 227.915 31.980 233.755 ;
      RECT 33.070 227.915 33.240 233.755 ;
      RECT 35.770 227.915 35.940 233.755 ;
      RECT 37.030 227.915 37.200 233.755 ;
      RECT 39.730 227.915 39.900 233.755 ;
      RECT 40.990 227.915 41.160 233.755 ;
      RECT 43.690 227.915 43.860 233.755 ;
      RECT 44.950 227.915 45.120 233.755 ;
      RECT 47.650 227.915 47.820 233.755 ;
      RECT 48.910 227.915 49.080 233.755 ;
      RECT 12.100 228.315 12.270 233.755 ;
      RECT 12.730 228.315 12.900 233.755 ;
      RECT 13.990 228.315 14.160 233.755 ;
      RECT 16.690 228.315 16.860 233.755 ;
      RECT 17.950 228.315 18.120 233.755 ;
      RECT 20.650 228.315 20.820 233.755 ;
      RECT 21.910 228.315 22.080 233.755 ;
      RECT 24.610 228.315 24.780 233.755 ;
      RECT 25.870 228.315 26.040 233.755 ;
      RECT 28.570 228.315 28.740 233.755 ;
      RECT 29.830 228.315 30.000 233.755 ;
      RECT 33.790 228.315 33.960 233.755 ;
      RECT 35.050 228.315 35.220 233.755 ;
      RECT 37.750 228.315 37.920 233.755 ;
      RECT 39.010 228.315 39.180 233.755 ;
      RECT 41.710 228.315 41.880 233.755 ;
      RECT 42.970 228.315 43.140 233.755 ;
      RECT 45.670 228.315 45.840 233.755 ;
      RECT 46.930 228.315 47.100 233.755 ;
      RECT 49.630 228.315 49.800 233.755 ;
      RECT 50.890 228.315 51.060 233.755 ;
      RECT 51.520 228.315 51.690 233.755 ;
      RECT 13.360 229.005 13.530 234.085 ;
      RECT 15.340 229.005 15.510 234.485 ;
      RECT 17.320 229.005 17.490 234.085 ;
      RECT 19.300 229.005 19.470 234.485 ;
      RECT 21.280 229.005 21.450 234.085 ;
      RECT 23.260 229.005 23.430 234.485 ;
      RECT 25.240 229.005 25.410 234.085 ;
      RECT 27.220 229.005 27.390 234.485 ;
      RECT 29.200 229.005 29.370 234.085 ;
      RECT 31.180 229.005 31.350 234.485 ;
      RECT 32.440 229.005 32.610 234.485 ;
      RECT 34.420 229.005 34.590 234.085 ;
      RECT 36.400 229.005 36.570 234.485 ;
      RECT 38.380 229.005 38.550 234.085 ;
      RECT 40.360 229.005 40.530 234.485 ;
      RECT 42.340 229.005 42.510 234.085 ;
      RECT 44.320 229.005 44.490 234.485 ;
      RECT 46.300 229.005 46.470 234.085 ;
      RECT 48.280 229.005 48.450 234.485 ;
      RECT 50.260 229.005 50.430 234.085 ;
      RECT 13.030 234.715 50.760 234.885 ;
      RECT 1.900 235.680 52.540 235.850 ;
      RECT 1.260 241.510 59.370 241.680 ;
      RECT 1.260 241.680 1.430 251.920 ;
      RECT 59.200 241.680 59.370 252.090 ;
      RECT 1.900 242.150 58.730 242.320 ;
      RECT 1.900 242.320 2.070 251.280 ;
      RECT 58.560 242.320 58.730 251.450 ;
      RECT 12.440 243.115 57.650 243.285 ;
      RECT 15.160 243.515 15.330 249.355 ;
      RECT 16.720 243.515 16.890 249.355 ;
      RECT 19.720 243.515 19.890 249.355 ;
      RECT 21.280 243.515 21.450 249.355 ;
      RECT 24.280 243.515 24.450 249.355 ;
      RECT 25.840 243.515 26.010 249.355 ;
      RECT 28.840 243.515 29.010 249.355 ;
      RECT 30.400 243.515 30.570 249.355 ;
      RECT 33.400 243.515 33.570 249.355 ;
      RECT 34.960 243.515 35.130 249.355 ;
      RECT 36.520 243.515 36.690 249.355 ;
      RECT 39.520 243.515 39.690 249.355 ;
      RECT 41.080 243.515 41.250 249.355 ;
      RECT 44.080 243.515 44.250 249.355 ;
      RECT 45.640 243.515 45.810 249.355 ;
      RECT 48.640 243.515 48.810 249.355 ;
      RECT 50.200 243.515 50.370 249.355 ;
      RECT 53.200 243.515 53.370 249.355 ;
      RECT 54.760 243.515 54.930 249.355 ;
      RECT 12.100 243.915 12.270 249.355 ;
      RECT 12.880 243.915 13.050 249.355 ;
      RECT 14.440 243.915 14.610 249.355 ;
      RECT 17.440 243.915 17.610 249.355 ;
      RECT 19.000 243.915 19.170 249.355 ;
      RECT 22.000 243.915 22.170 249.355 ;
      RECT 23.560 243.915 23.730 249.355 ;
      RECT 26.560 243.915 26.730 249.355 ;
      RECT 28.120 243.915 28.290 249.355 ;
      RECT 31.120 243.915 31.290 249.355 ;
      RECT 32.680 243.915 32.850 249.355 ;
      RECT 37.240 243.915 37.410 249.355 ;
      RECT 38.800 243.915 38.970 249.355 ;
      RECT 41.800 243.915 41.970 249.355 ;
      RECT 43.360 243.915 43.530 249.355 ;
      RECT 46.360 243.915 46.530 249.355 ;
      RECT 47.920 243.915 48.090 249.355 ;
      RECT 50.920 243.915 51.090 249.355 ;
      RECT 52.480 243.915 52.650 249.355 ;
      RECT 55.480 243.915 55.650 249.355 ;
      RECT 57.040 243.915 57.210 249.355 ;
      RECT 57.820 243.915 57.990 249.355 ;
      RECT 13.660 244.605 13.830 249.685 ;
      RECT 15.940 244.605 16.110 250.085 ;
      RECT 18.220 244.605 18.390 249.685 ;
      RECT 20.500 244.605 20.670 250.085 ;
      RECT 22.780 244.605 22.950 249.685 ;
      RECT 25.060 244.605 25.230 250.085 ;
      RECT 27.340 244.605 27.510 249.685 ;
      RECT 29.620 244.605 29.790 250.085 ;
      RECT 31.900 244.605 32.070 249.685 ;
      RECT 34.180 244.605 34.350 250.085 ;
      RECT 35.740 244.605 35.910 250.085 ;
      RECT 38.020 244.605 38.190 249.685 ;
      RECT 40.300 244.605 40.470 250.085 ;
      RECT 42.580 244.605 42.750 249.685 ;
      RECT 44.860 244.605 45.030 250.085 ;
      RECT 47.140 244.605 47.310 249.685 ;
      RECT 49.420 244.605 49.590 250.085 ;
      RECT 51.700 244.605 51.870 249.685 ;
      RECT 53.980 244.605 54.150 250.085 ;
      RECT 56.260 244.605 56.430 249.685 ;
      RECT 13.120 250.315 56.970 250.485 ;
      RECT 1.900 251.280 58.560 251.450 ;
      RECT 1.260 251.920 59.200 252.090 ;
      RECT 1.900 257.750 21.750 257.920 ;
      RECT 1.900 257.920 2.070 262.080 ;
      RECT 21.580 257.920 21.750 262.250 ;
      RECT 16.740 258.715 20.470 258.885 ;
      RECT 16.380 259.115 16.550 260.095 ;
      RECT 12.100 259.765 12.270 260.485 ;
      RECT 20.660 259.765 20.830 260.885 ;
      RECT 12.460 261.115 16.190 261.285 ;
      RECT 1.900 262.080 21.580 262.250 ;
      RECT 1.900 264.550 31.640 264.720 ;
      RECT 1.900 264.720 2.070 270.080 ;
      RECT 31.470 264.720 31.640 270.250 ;
      RECT 12.470 265.515 30.140 265.685 ;
      RECT 12.100 265.915 12.270 267.610 ;
      RECT 14.380 265.915 14.550 267.610 ;
      RECT 18.940 265.915 19.110 267.610 ;
      RECT 23.500 265.915 23.670 267.610 ;
      RECT 28.060 265.915 28.230 267.610 ;
      RECT 30.340 265.915 30.510 267.610 ;
      RECT 16.660 266.600 16.830 268.085 ;
      RECT 21.220 266.600 21.390 268.485 ;
      RECT 25.780 266.600 25.950 268.885 ;
      RECT 14.680 269.115 27.930 269.285 ;
      RECT 1.900 270.080 31.470 270.250 ;
      RECT 1.900 272.550 21.750 272.720 ;
      RECT 1.900 272.720 2.070 276.880 ;
      RECT 21.580 272.720 21.750 277.050 ;
      RECT 16.740 273.515 20.470 273.685 ;
      RECT 16.380 273.915 16.550 274.895 ;
      RECT 12.100 274.565 12.270 275.285 ;
      RECT 20.660 274.565 20.830 275.685 ;
      RECT 12.460 275.915 16.190 276.085 ;
      RECT 1.900 276.880 21.580 277.050 ;
      RECT 1.900 279.350 29.920 279.520 ;
      RECT 1.900 279.520 2.070 284.080 ;
      RECT 29.750 279.520 29.920 284.250 ;
      RECT 20.700 280.315 28.510 280.485 ;
      RECT 20.380 280.715 20.550 282.285 ;
      RECT 12.100 281.275 12.270 282.485 ;
      RECT 28.660 281.275 28.830 282.885 ;
      RECT 12.420 283.115 20.230 283.285 ;
      RECT 1.900 284.080 29.750 284.250 ;
      RECT 1.900 286.550 20.890 286.720 ;
      RECT 1.900 286.720 2.070 293.280 ;
      RECT 20.720 286.720 20.890 293.450 ;
      RECT 14.660 287.115 14.830 291.325 ;
      RECT 17.220 287.115 17.390 291.325 ;
      RECT 12.100 287.595 12.270 291.685 ;
      RECT 13.380 287.595 13.550 291.685 ;
      RECT 15.940 287.595 16.110 292.085 ;
      RECT 18.500 287.595 18.670 291.685 ;
      RECT 19.780 287.595 19.950 291.685 ;
      RECT 12.460 292.315 19.590 292.485 ;
      RECT 1.900 293.280 20.720 293.450 ;
      RECT 1.900 295.750 20.890 295.920 ;
      RECT 1.900 295.920 2.070 300.480 ;
      RECT 20.720 295.920 20.890 300.650 ;
      RECT 14.660 296.315 14.830 298.675 ;
      RECT 17.220 296.315 17.390 298.675 ;
      RECT 12.100 296.645 12.270 298.885 ;
      RECT 13.380 296.645 13.550 298.885 ;
      RECT 15.940 296.645 16.110 299.285 ;
      RECT 18.500 296.645 18.670 298.885 ;
      RECT 19.780 296.645 19.950 298.885 ;
      RECT 12.460 299.515 19.590 299.685 ;
      RECT 1.900 300.480 20.720 300.650 ;
      RECT 1.900 302.950 26.910 303.120 ;
      RECT 1.900 303.120 2.070 309.680 ;
      RECT 26.740 303.120 26.910 309.850 ;
      RECT 16.660 303.515 16.830 307.725 ;
      RECT 21.220 303.515 21.390 307.725 ;
      RECT 12.100 303.995 12.270 308.085 ;
      RECT 14.380 303.995 14.550 308.085 ;
      RECT 18.940 303.995 19.110 308.485 ;
      RECT 23.500 303.995 23.670 308.085 ;
      RECT 25.780 303.995 25.950 308.085 ;
      RECT 12.400 308.715 25.650 308.885 ;
      RECT 1.900 309.680 26.740 309.850 ;
      RECT 1.900 312.150 22.180 312.320 ;
      RECT 1.900 312.320 2.070 316.880 ;
      RECT 22.010 312.320 22.180 317.050 ;
      RECT 12.330 313.115 21.160 313.285 ;
      RECT 12.100 313.515 12.270 315.210 ;
      RECT 14.380 313.515 14.550 315.210 ;
      RECT 18.940 313.515 19.110 315.210 ;
      RECT 21.220 313.515 21.390 315.210 ;
      RECT 16.660 314.200 16.830 315.685 ;
      RECT 14.710 315.915 18.780 316.085 ;
      RECT 1.900 316.880 22.010 317.050 ;
      RECT 1.900 319.350 18.310 319.520 ;
      RECT 1.900 319.520 2.070 326.880 ;
      RECT 18.140 319.520 18.310 327.050 ;
      RECT 12.370 320.315 17.120 320.485 ;
      RECT 12.100 320.715 12.270 325.145 ;
      RECT 13.380 320.715 13.550 325.145 ;
      RECT 15.940 320.715 16.110 325.145 ;
      RECT 17.220 320.715 17.390 325.145 ;
      RECT 14.660 321.415 14.830 325.285 ;
      RECT 13.730 325.915 15.760 326.085 ;
      RECT 1.900 326.880 18.140 327.050 ;
      RECT 0.610 329.350 60.450 329.520 ;
      RECT 0.610 329.520 0.780 356.880 ;
      RECT 60.280 329.520 60.450 357.050 ;
      RECT 1.900 330.950 59.160 331.120 ;
      RECT 1.900 331.120 2.070 344.480 ;
      RECT 58.990 331.120 59.160 344.650 ;
      RECT 12.450 331.915 58.000 332.085 ;
      RECT 12.100 332.315 12.270 342.805 ;
      RECT 14.380 332.315 14.550 342.805 ;
      RECT 18.940 332.315 19.110 342.805 ;
      RECT 19.660 332.315 19.830 342.805 ;
      RECT 24.220 332.315 24.390 342.805 ;
      RECT 24.940 332.315 25.110 342.805 ;
      RECT 29.500 332.315 29.670 342.805 ;
      RECT 30.220 332.315 30.390 342.805 ;
      RECT 34.780 332.315 34.950 342.805 ;
      RECT 35.500 332.315 35.670 342.805 ;
      RECT 40.060 332.315 40.230 342.805 ;
      RECT 40.780 332.315 40.950 342.805 ;
      RECT 45.340 332.315 45.510 342.805 ;
      RECT 46.060 332.315 46.230 342.805 ;
      RECT 50.620 332.315 50.790 342.805 ;
      RECT 51.340 332.315 51.510 342.805 ;
      RECT 55.900 332.315 56.070 342.805 ;
      RECT 58.180 332.315 58.350 342.805 ;
      RECT 16.660 332.955 16.830 342.885 ;
      RECT 21.940 332.955 22.110 343.285 ;
      RECT 27.220 332.955 27.390 342.885 ;
      RECT 32.500 332.955 32.670 343.285 ;
      RECT 37.780 332.955 37.950 343.285 ;
      RECT 43.060 332.955 43.230 342.885 ;
      RECT 48.340 332.955 48.510 343.285 ;
      RECT 53.620 332.955 53.790 342.885 ;
      RECT 14.660 343.515 55.790 343.685 ;
      RECT 1.900 344.480 58.990 344.650 ;
      RECT 1.900 346.950 20.890 347.120 ;
      RECT 1.900 347.120 2.070 355.280 ;
      RECT 20.720 347.120 20.890 355.450 ;
      RECT 12.350 347.915 19.820 348.085 ;
      RECT 12.100 348.315 12.270 353.755 ;
      RECT 12.880 348.315 13.050 353.755 ;
      RECT 14.440 348.315 14.610 353.755 ;
      RECT 16.000 348.315 16.170 353.755 ;
      RECT 17.560 348.315 17.730 353.755 ;
      RECT 19.120 348.315 19.290 353.755 ;
      RECT 19.900 348.315 20.070 353.755 ;
      RECT 13.660 349.005 13.830 354.085 ;
      RECT 15.220 349.005 15.390 354.085 ;
      RECT 16.780 349.005 16.950 354.085 ;
      RECT 18.340 349.005 18.510 354.085 ;
      RECT 13.200 354.315 18.970 354.485 ;
      RECT 1.900 355.280 20.720 355.450 ;
      RECT 0.610 356.880 60.280 357.050 ;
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
      RECT 1.855 52.105 22.225 52.365 ;
      RECT 1.855 52.365 2.115 56.035 ;
      RECT 21.965 52.365 22.225 56.295 ;
      RECT 11.140 53.070 21.210 53.330 ;
      RECT 11.140 53.470 21.450 53.730 ;
      RECT 6.940 54.670 16.905 54.930 ;
      RECT 10.720 55.070 18.690 55.330 ;
      RECT 1.855 56.035 21.965 56.295 ;
      RECT 1.855 58.505 21.795 58.765 ;
      RECT 1.855 58.765 2.115 62.835 ;
      RECT 21.535 58.765 21.795 63.095 ;
      RECT 6.520 59.470 20.370 59.730 ;
      RECT 6.940 59.870 16.625 60.130 ;
      RECT 6.100 61.070 12.345 61.330 ;
      RECT 6.940 61.470 20.905 61.730 ;
      RECT 9.880 61.870 16.090 62.130 ;
      RECT 1.855 62.835 21.535 63.095 ;
      RECT 1.855 65.305 20.935 65.565 ;
      RECT 1.855 65.565 2.115 70.035 ;
      RECT 20.675 65.565 20.935 70.295 ;
      RECT 8.200 65.870 17.450 66.130 ;
      RECT 6.100 68.270 20.010 68.530 ;
      RECT 6.940 68.670 16.185 68.930 ;
      RECT 6.100 69.070 19.590 69.330 ;
      RECT 1.855 70.035 20.675 70.295 ;
      RECT 1.855 72.505 38.995 72.765 ;
      RECT 1.855 72.765 2.115 87.235 ;
      RECT 38.735 72.765 38.995 87.495 ;
      RECT 8.200 73.470 37.550 73.730 ;
      RECT 8.200 73.870 37.930 74.130 ;
      RECT 6.100 84.270 14.905 84.530 ;
      RECT 6.520 84.670 30.250 84.930 ;
      RECT 9.880 85.070 27.690 85.330 ;
      RECT 8.620 85.470 32.825 85.730 ;
      RECT 7.780 85.870 35.385 86.130 ;
      RECT 6.940 86.270 36.110 86.530 ;
      RECT 1.855 87.235 38.735 87.495 ;
      RECT 1.855 89.705 18.355 89.965 ;
      RECT 1.855 89.965 2.115 95.235 ;
      RECT 18.095 89.965 18.355 95.495 ;
      RECT 8.200 90.670 17.050 90.930 ;
      RECT 8.200 91.070 17.450 91.330 ;
      RECT 9.460 93.470 14.905 93.730 ;
      RECT 9.460 94.270 15.790 94.530 ;
      RECT 1.855 95.235 18.095 95.495 ;
      RECT 1.855 97.705 17.925 97.965 ;
      RECT 1.855 97.965 2.115 106.035 ;
      RECT 17.665 97.965 17.925 106.295 ;
      RECT 6.100 98.670 16.470 98.930 ;
      RECT 6.100 99.070 17.010 99.330 ;
      RECT 11.140 104.670 15.450 104.930 ;
      RECT 9.460 105.070 15.930 105.330 ;
      RECT 1.855 106.035 17.665 106.295 ;
      RECT 1.855 108.505 30.395 108.765 ;
      RECT 1.855 108.765 2.115 112.835 ;
      RECT 30.135 108.765 30.395 113.095 ;
      RECT 9.880 109.470 28.990 109.730 ;
      RECT 9.880 109.870 29.450 110.130 ;
      RECT 7.360 111.470 20.905 111.730 ;
      RECT 7.780 111.870 24.850 112.130 ;
      RECT 1.855 112.835 30.135 113.095 ;
      RECT 0.565 115.305 39.425 115.565 ;
      RECT 0.565 115.565 0.825 142.035 ;
      RECT 39.165 115.565 39.425 142.295 ;
      RECT 1.855 116.505 17.925 116.765 ;
      RECT 1.855 116.765 2.115 124.835 ;
      RECT 17.665 116.765 17.925 125.095 ;
      RECT 9.460 117.470 16.470 117.730 ;
      RECT 9.460 117.870 17.010 118.130 ;
      RECT 8.620 123.470 15.450 123.730 ;
      RECT 7.780 123.870 15.930 124.130 ;
      RECT 1.855 124.835 17.665 125.095 ;
      RECT 1.855 127.305 38.135 127.565 ;
      RECT 1.855 127.565 2.115 140.835 ;
      RECT 37.875 127.565 38.135 141.095 ;
      RECT 11.140 128.270 36.870 128.530 ;
      RECT 11.140 128.670 37.290 128.930 ;
      RECT 5.680 139.070 32.730 139.330 ;
      RECT 9.460 139.470 27.450 139.730 ;
      RECT 7.360 139.870 34.710 140.130 ;
      RECT 1.855 140.835 37.875 141.095 ;
      RECT 0.565 142.035 39.165 142.295 ;
      RECT 1.855 144.505 18.355 144.765 ;
      RECT 1.855 144.765 2.115 150.035 ;
      RECT 18.095 144.765 18.355 150.295 ;
      RECT 11.140 145.470 17.050 145.730 ;
      RECT 11.140 145.870 17.450 146.130 ;
      RECT 7.780 148.270 14.905 148.530 ;
      RECT 5.260 149.070 15.790 149.330 ;
      RECT 1.855 150.035 18.095 150.295 ;
      RECT 1.855 152.505 18.355 152.765 ;
      RECT 1.855 152.765 2.115 166.035 ;
      RECT 18.095 152.765 18.355 166.295 ;
      RECT 8.200 153.470 17.050 153.730 ;
      RECT 8.200 153.870 17.450 154.130 ;
      RECT 7.780 164.270 14.905 164.530 ;
      RECT 6.940 165.070 15.790 165.330 ;
      RECT 1.855 166.035 18.095 166.295 ;
      RECT 1.855 168.505 26.955 168.765 ;
      RECT 1.855 168.765 2.115 173.235 ;
      RECT 26.695 168.765 26.955 173.495 ;
      RECT 11.140 169.070 21.450 169.330 ;
      RECT 7.780 171.470 26.010 171.730 ;
      RECT 5.260 171.870 19.185 172.130 ;
      RECT 7.780 172.270 25.650 172.530 ;
      RECT 1.855 173.235 26.695 173.495 ;
      RECT 1.855 175.705 20.935 175.965 ;
      RECT 1.855 175.965 2.115 179.235 ;
      RECT 20.675 175.965 20.935 179.495 ;
      RECT 11.140 176.270 17.450 176.530 ;
      RECT 4.840 177.470 20.010 177.730 ;
      RECT 7.360 177.870 16.185 178.130 ;
      RECT 4.840 178.270 19.590 178.530 ;
      RECT 1.855 179.235 20.675 179.495 ;
      RECT 1.855 181.705 20.935 181.965 ;
      RECT 1.855 181.965 2.115 185.235 ;
      RECT 20.675 181.965 20.935 185.495 ;
      RECT 11.140 182.270 17.450 182.530 ;
      RECT 4.420 183.470 20.010 183.730 ;
      RECT 4.000 183.870 16.185 184.130 ;
      RECT 4.420 184.270 19.590 184.530 ;
      RECT 1.855 185.235 20.675 185.495 ;
      RECT 1.855 187.705 23.515 187.965 ;
      RECT 1.855 187.965 2.115 201.635 ;
      RECT 23.255 187.965 23.515 201.895 ;
      RECT 8.200 188.670 22.130 188.930 ;
      RECT 8.200 189.070 22.570 189.330 ;
      RECT 3.580 199.470 14.905 199.730 ;
      RECT 3.160 199.870 17.465 200.130 ;
      RECT 2.740 200.270 20.025 200.530 ;
      RECT 6.940 200.670 20.870 200.930 ;
      RECT 1.855 201.635 23.255 201.895 ;
      RECT 1.855 204.105 17.925 204.365 ;
      RECT 1.855 204.365 2.115 209.635 ;
      RECT 17.665 204.365 17.925 209.895 ;
      RECT 5.680 205.070 16.470 205.330 ;
      RECT 3.580 205.470 14.625 205.730 ;
      RECT 7.780 207.870 12.345 208.130 ;
      RECT 5.260 208.270 16.905 208.530 ;
      RECT 9.460 208.670 14.190 208.930 ;
      RECT 1.855 209.635 17.665 209.895 ;
      RECT 1.855 212.105 15.775 212.365 ;
      RECT 1.855 212.365 2.115 216.835 ;
      RECT 15.515 212.365 15.775 217.095 ;
      RECT 10.300 213.070 14.430 213.330 ;
      RECT 3.160 213.470 13.625 213.730 ;
      RECT 4.840 215.070 12.345 215.330 ;
      RECT 7.360 215.470 14.905 215.730 ;
      RECT 5.680 215.870 13.150 216.130 ;
      RECT 1.855 216.835 15.515 217.095 ;
      RECT 1.855 219.305 15.775 219.565 ;
      RECT 1.855 219.565 2.115 224.035 ;
      RECT 15.515 219.565 15.775 224.295 ;
      RECT 9.040 220.270 14.430 220.530 ;
      RECT 2.740 220.670 13.625 220.930 ;
      RECT 4.420 222.270 12.345 222.530 ;
      RECT 4.000 222.670 14.905 222.930 ;
      RECT 10.300 223.070 13.150 223.330 ;
      RECT 1.855 224.035 15.515 224.295 ;
      RECT 1.855 226.505 52.755 226.765 ;
      RECT 1.855 226.765 2.115 235.635 ;
      RECT 52.495 226.765 52.755 235.895 ;
      RECT 7.780 227.470 51.480 227.730 ;
      RECT 4.840 227.870 49.140 228.130 ;
      RECT 7.780 228.270 51.750 228.530 ;
      RECT 10.300 233.870 50.490 234.130 ;
      RECT 5.680 234.270 48.510 234.530 ;
      RECT 4.000 234.670 50.760 234.930 ;
      RECT 1.855 235.635 52.495 235.895 ;
      RECT 1.215 241.465 59.415 241.725 ;
      RECT 1.215 241.725 1.475 251.875 ;
      RECT 59.155 241.725 59.415 252.135 ;
      RECT 1.855 242.105 58.775 242.365 ;
      RECT 1.855 242.365 2.115 251.235 ;
      RECT 58.515 242.365 58.775 251.495 ;
      RECT 7.780 243.070 57.690 243.330 ;
      RECT 4.840 243.470 54.990 243.730 ;
      RECT 7.780 243.870 58.050 244.130 ;
      RECT 6.520 249.470 56.490 249.730 ;
      RECT 10.300 249.870 54.210 250.130 ;
      RECT 9.460 250.270 56.970 250.530 ;
      RECT 1.855 251.235 58.515 251.495 ;
      RECT 1.215 251.875 59.155 252.135 ;
      RECT 1.855 257.705 21.795 257.965 ;
      RECT 1.855 257.965 2.115 262.035 ;
      RECT 21.535 257.965 21.795 262.295 ;
      RECT 6.100 258.670 20.370 258.930 ;
      RECT 7.780 259.070 16.625 259.330 ;
      RECT 5.680 260.270 12.345 260.530 ;
      RECT 9.460 260.670 20.905 260.930 ;
      RECT 6.520 261.070 16.090 261.330 ;
      RECT 1.855 262.035 21.535 262.295 ;
      RECT 1.855 264.505 31.685 264.765 ;
      RECT 1.855 264.765 2.115 270.035 ;
      RECT 31.425 264.765 31.685 270.295 ;
      RECT 11.140 265.470 30.090 265.730 ;
      RECT 11.140 265.870 30.570 266.130 ;
      RECT 7.780 267.870 16.905 268.130 ;
      RECT 7.360 268.270 21.465 268.530 ;
      RECT 4.840 268.670 26.025 268.930 ;
      RECT 10.720 269.070 27.930 269.330 ;
      RECT 1.855 270.035 31.425 270.295 ;
      RECT 1.855 272.505 21.795 272.765 ;
      RECT 1.855 272.765 2.115 276.835 ;
      RECT 21.535 272.765 21.795 277.095 ;
      RECT 6.520 273.470 20.370 273.730 ;
      RECT 7.360 273.870 16.625 274.130 ;
      RECT 7.780 275.070 12.345 275.330 ;
      RECT 6.940 275.470 20.905 275.730 ;
      RECT 10.300 275.870 16.090 276.130 ;
      RECT 1.855 276.835 21.535 277.095 ;
      RECT 1.855 279.305 29.965 279.565 ;
      RECT 1.855 279.565 2.115 284.035 ;
      RECT 29.705 279.565 29.965 284.295 ;
      RECT 10.300 280.270 28.530 280.530 ;
      RECT 4.840 280.670 20.625 280.930 ;
      RECT 4.840 282.270 12.345 282.530 ;
      RECT 4.000 282.670 28.905 282.930 ;
      RECT 3.160 283.070 20.250 283.330 ;
      RECT 1.855 284.035 29.705 284.295 ;
      RECT 1.855 286.505 20.935 286.765 ;
      RECT 1.855 286.765 2.115 293.235 ;
      RECT 20.675 286.765 20.935 293.495 ;
      RECT 8.200 287.070 17.450 287.330 ;
      RECT 5.680 291.470 20.010 291.730 ;
      RECT 9.460 291.870 16.185 292.130 ;
      RECT 5.680 292.270 19.590 292.530 ;
      RECT 1.855 293.235 20.675 293.495 ;
      RECT 1.855 295.705 20.935 295.965 ;
      RECT 1.855 295.965 2.115 300.435 ;
      RECT 20.675 295.965 20.935 300.695 ;
      RECT 8.200 296.270 17.450 296.530 ;
      RECT 7.780 298.670 20.010 298.930 ;
      RECT 6.940 299.070 16.185 299.330 ;
      RECT 7.780 299.470 19.590 299.730 ;
      RECT 1.855 300.435 20.675 300.695 ;
      RECT 1.855 302.905 26.955 303.165 ;
      RECT 1.855 303.165 2.115 309.635 ;
      RECT 26.695 303.165 26.955 309.895 ;
      RECT 8.200 303.470 21.450 303.730 ;
      RECT 4.840 307.870 26.010 308.130 ;
      RECT 4.000 308.270 19.185 308.530 ;
      RECT 4.840 308.670 25.650 308.930 ;
      RECT 1.855 309.635 26.695 309.895 ;
      RECT 1.855 312.105 22.225 312.365 ;
      RECT 1.855 312.365 2.115 316.835 ;
      RECT 21.965 312.365 22.225 317.095 ;
      RECT 11.140 313.070 21.210 313.330 ;
      RECT 11.140 313.470 21.450 313.730 ;
      RECT 9.460 315.470 16.905 315.730 ;
      RECT 10.720 315.870 18.690 316.130 ;
      RECT 1.855 316.835 21.965 317.095 ;
      RECT 1.855 319.305 18.355 319.565 ;
      RECT 1.855 319.565 2.115 326.835 ;
      RECT 18.095 319.565 18.355 327.095 ;
      RECT 8.200 320.270 17.050 320.530 ;
      RECT 8.200 320.670 17.450 320.930 ;
      RECT 9.460 325.070 14.905 325.330 ;
      RECT 4.000 325.870 15.790 326.130 ;
      RECT 1.855 326.835 18.095 327.095 ;
      RECT 0.565 329.305 60.495 329.565 ;
      RECT 0.565 329.565 0.825 356.835 ;
      RECT 60.235 329.565 60.495 357.095 ;
      RECT 1.855 330.905 59.205 331.165 ;
      RECT 1.855 331.165 2.115 344.435 ;
      RECT 58.945 331.165 59.205 344.695 ;
      RECT 8.200 331.870 58.050 332.130 ;
      RECT 8.200 332.270 58.410 332.530 ;
      RECT 10.300 342.670 53.850 342.930 ;
      RECT 3.160 343.070 48.570 343.330 ;
      RECT 6.940 343.470 55.710 343.730 ;
      RECT 1.855 344.435 58.945 344.695 ;
      RECT 1.855 346.905 20.935 347.165 ;
      RECT 1.855 347.165 2.115 355.235 ;
      RECT 20.675 347.165 20.935 355.495 ;
      RECT 3.160 347.870 19.830 348.130 ;
      RECT 3.160 348.270 20.130 348.530 ;
      RECT 8.620 353.870 18.570 354.130 ;
      RECT 9.460 354.270 18.930 354.530 ;
      RECT 1.855 355.235 20.675 355.495 ;
      RECT 0.565 356.835 60.235 357.095 ;
    LAYER met2 ;
      RECT 11.160 0.450 11.440 317.150 ;
      RECT 10.740 5.015 11.020 316.185 ;
      RECT 10.320 5.415 10.600 234.185 ;
      RECT 9.900 5.815 10.180 18.985 ;
      RECT 9.480 13.015 9.760 105.385 ;
      RECT 9.060 13.415 9.340 220.585 ;
      RECT 9.900 24.215 10.180 110.185 ;
      RECT 8.640 24.615 8.920 85.785 ;
      RECT 8.220 35.015 8.500 357.150 ;
      RECT 7.800 47.815 8.080 112.185 ;
      RECT 7.380 48.215 7.660 111.785 ;
      RECT 6.960 54.615 7.240 60.185 ;
      RECT 6.540 59.415 6.820 273.785 ;
      RECT 6.120 61.015 6.400 69.385 ;
      RECT 6.960 61.415 7.240 200.985 ;
      RECT 6.120 84.215 6.400 258.985 ;
      RECT 9.480 117.415 9.760 208.985 ;
      RECT 8.640 123.415 8.920 354.185 ;
      RECT 7.800 123.815 8.080 164.585 ;
      RECT 5.700 139.015 5.980 234.585 ;
      RECT 7.380 139.815 7.660 215.785 ;
      RECT 5.280 149.015 5.560 208.585 ;
      RECT 7.800 171.415 8.080 208.185 ;
      RECT 4.860 177.415 5.140 215.385 ;
      RECT 4.440 183.415 4.720 222.585 ;
      RECT 4.020 183.815 4.300 234.985 ;
      RECT 3.600 199.415 3.880 205.785 ;
      RECT 3.180 199.815 3.460 213.785 ;
      RECT 2.760 200.215 3.040 220.985 ;
      RECT 9.480 216.615 9.760 292.185 ;
      RECT 7.800 226.450 8.080 251.550 ;
      RECT 4.860 227.815 5.140 243.785 ;
      RECT 10.320 249.815 10.600 342.985 ;
      RECT 7.800 259.015 8.080 268.185 ;
      RECT 5.700 260.215 5.980 292.585 ;
      RECT 7.380 268.215 7.660 274.185 ;
      RECT 4.860 268.615 5.140 280.985 ;
      RECT 7.800 275.015 8.080 299.785 ;
      RECT 6.960 275.415 7.240 343.785 ;
      RECT 4.860 282.215 5.140 308.985 ;
      RECT 4.020 282.615 4.300 326.185 ;
      RECT 3.180 283.015 3.460 348.585 ;
      RECT 9.480 314.215 9.760 354.585 ;
    LAYER met3 ;
      RECT 21.550 94.260 33.360 104.540 ;
      RECT 6.935 94.635 21.550 94.965 ;
      RECT 9.875 95.435 21.150 95.765 ;
      RECT 30.095 156.660 41.905 166.940 ;
      RECT 7.775 157.035 30.095 157.365 ;
      RECT 5.255 157.835 29.695 158.165 ;
      RECT 0.920 158.635 11.465 158.965 ;
      RECT 0.920 160.635 11.045 160.965 ;
      RECT 30.095 168.260 56.905 193.540 ;
      RECT 8.195 168.635 30.095 168.965 ;
      RECT 6.935 169.435 29.695 169.765 ;
      RECT 26.710 195.060 38.520 205.340 ;
      RECT 10.295 195.435 26.710 195.765 ;
      RECT 0.920 196.235 8.525 196.565 ;
      RECT 3.995 197.035 26.310 197.365 ;
      RECT 21.120 206.660 29.930 213.940 ;
      RECT 5.675 207.035 21.120 207.365 ;
      RECT 7.355 207.835 20.720 208.165 ;
      RECT 55.950 215.460 67.760 225.740 ;
      RECT 6.515 215.835 55.950 216.165 ;
      RECT 9.455 216.635 55.550 216.965 ;
      RECT 0.920 235.835 5.165 236.165 ;
      RECT 0.920 239.035 8.105 239.365 ;
      RECT 0.920 239.835 8.945 240.165 ;
      RECT 30.150 297.060 43.960 309.340 ;
      RECT 10.295 297.435 30.150 297.765 ;
      RECT 6.935 298.235 29.750 298.565 ;
      RECT 25.365 313.860 39.175 326.140 ;
      RECT 9.455 314.235 25.365 314.565 ;
      RECT 3.995 315.035 24.965 315.365 ;
    LAYER met4 ;
      RECT 23.455 94.635 32.985 104.165 ;
      RECT 20.795 95.435 23.455 95.765 ;
      RECT 32.000 157.035 41.530 166.565 ;
      RECT 29.340 157.835 32.000 158.165 ;
      RECT 31.900 168.535 56.630 193.265 ;
      RECT 29.340 169.435 31.900 169.765 ;
      RECT 28.615 195.435 38.145 204.965 ;
      RECT 25.955 197.035 28.615 197.365 ;
      RECT 22.925 206.935 29.655 213.665 ;
      RECT 20.365 207.835 22.925 208.165 ;
      RECT 57.855 215.835 67.385 225.365 ;
      RECT 55.195 216.635 57.855 216.965 ;
      RECT 32.055 297.435 43.585 308.965 ;
      RECT 29.395 298.235 32.055 298.565 ;
      RECT 27.270 314.235 38.800 325.765 ;
      RECT 24.610 315.035 27.270 315.365 ;
  END
END cccii_p

END LIBRARY
