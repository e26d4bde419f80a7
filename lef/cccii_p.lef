# cccii_p, written by crocus.export.lef from the GDS of the cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cccii_p
  CLASS BLOCK ;
  FOREIGN cccii_p ;
  ORIGIN 0.000 0.000 ;
  SIZE 67.940 BY 360.800 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.260 197.835 0.920 198.165 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.260 160.235 0.920 160.565 ;
    END
  END vss
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 242.235 0.920 242.565 ;
    END
  END y
  PIN x
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 239.035 0.920 239.365 ;
    END
  END x
  PIN z
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 243.035 0.920 243.365 ;
    END
  END z
  PIN ib
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.260 162.235 0.920 162.565 ;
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
      RECT 1.900 108.550 18.310 108.720 ;
      RECT 1.900 108.720 2.070 116.080 ;
      RECT 18.140 108.720 18.310 116.250 ;
      RECT 12.370 109.515 17.120 109.685 ;
      RECT 12.100 109.915 12.270 114.345 ;
      RECT 13.380 109.915 13.550 114.345 ;
      RECT 15.940 109.915 16.110 114.345 ;
      RECT 17.220 109.915 17.390 114.345 ;
      RECT 14.660 110.615 14.830 114.485 ;
      RECT 13.730 115.115 15.760 115.285 ;
      RECT 1.900 116.080 18.140 116.250 ;
      RECT 0.610 118.550 39.380 118.720 ;
      RECT 0.610 118.720 0.780 145.280 ;
      RECT 39.210 118.720 39.380 145.450 ;
      RECT 1.900 119.750 17.880 119.920 ;
      RECT 1.900 119.920 2.070 128.080 ;
      RECT 17.710 119.920 17.880 128.250 ;
      RECT 12.490 120.715 16.560 120.885 ;
      RECT 12.100 121.115 12.270 126.555 ;
      RECT 12.880 121.115 13.050 126.555 ;
      RECT 14.440 121.115 14.610 126.555 ;
      RECT 16.000 121.115 16.170 126.555 ;
      RECT 16.780 121.115 16.950 126.555 ;
      RECT 13.660 121.805 13.830 126.885 ;
      RECT 15.220 121.805 15.390 126.885 ;
      RECT 13.170 127.115 15.880 127.285 ;
      RECT 1.900 128.080 17.710 128.250 ;
      RECT 1.900 130.550 38.090 130.720 ;
      RECT 1.900 130.720 2.070 144.080 ;
      RECT 37.920 130.720 38.090 144.250 ;
      RECT 12.430 131.515 36.900 131.685 ;
      RECT 12.100 131.915 12.270 142.405 ;
      RECT 14.380 131.915 14.550 142.405 ;
      RECT 18.940 131.915 19.110 142.405 ;
      RECT 19.660 131.915 19.830 142.405 ;
      RECT 24.220 131.915 24.390 142.405 ;
      RECT 24.940 131.915 25.110 142.405 ;
      RECT 29.500 131.915 29.670 142.405 ;
      RECT 30.220 131.915 30.390 142.405 ;
      RECT 34.780 131.915 34.950 142.405 ;
      RECT 37.060 131.915 37.230 142.405 ;
      RECT 16.660 132.555 16.830 142.485 ;
      RECT 21.940 132.555 22.110 142.885 ;
      RECT 27.220 132.555 27.390 142.885 ;
      RECT 32.500 132.555 32.670 142.485 ;
      RECT 14.640 143.115 34.690 143.285 ;
      RECT 1.900 144.080 37.920 144.250 ;
      RECT 0.610 145.280 39.210 145.450 ;
      RECT 1.900 147.750 18.310 147.920 ;
      RECT 1.900 147.920 2.070 153.280 ;
      RECT 18.140 147.920 18.310 153.450 ;
      RECT 12.370 148.715 17.120 148.885 ;
      RECT 12.100 149.115 12.270 151.695 ;
      RECT 13.380 149.115 13.550 151.695 ;
      RECT 15.940 149.115 16.110 151.695 ;
      RECT 17.220 149.115 17.390 151.695 ;
      RECT 14.660 149.665 14.830 151.695 ;
      RECT 13.730 152.315 15.760 152.485 ;
      RECT 1.900 153.280 18.140 153.450 ;
      RECT 1.900 155.750 18.310 155.920 ;
      RECT 1.900 155.920 2.070 169.280 ;
      RECT 18.140 155.920 18.310 169.450 ;
      RECT 12.370 156.715 17.120 156.885 ;
      RECT 12.100 157.115 12.270 167.605 ;
      RECT 13.380 157.115 13.550 167.605 ;
      RECT 15.940 157.115 16.110 167.605 ;
      RECT 17.220 157.115 17.390 167.605 ;
      RECT 14.660 157.755 14.830 167.685 ;
      RECT 13.730 168.315 15.760 168.485 ;
      RECT 1.900 169.280 18.140 169.450 ;
      RECT 1.900 171.750 26.910 171.920 ;
      RECT 1.900 171.920 2.070 176.480 ;
      RECT 26.740 171.920 26.910 176.650 ;
      RECT 16.660 172.315 16.830 174.675 ;
      RECT 21.220 172.315 21.390 174.675 ;
      RECT 12.100 172.645 12.270 174.885 ;
      RECT 14.380 172.645 14.550 174.885 ;
      RECT 18.940 172.645 19.110 175.285 ;
      RECT 23.500 172.645 23.670 174.885 ;
      RECT 25.780 172.645 25.950 174.885 ;
      RECT 12.400 175.515 25.650 175.685 ;
      RECT 1.900 176.480 26.740 176.650 ;
      RECT 1.900 178.950 20.890 179.120 ;
      RECT 1.900 179.120 2.070 182.480 ;
      RECT 20.720 179.120 20.890 182.650 ;
      RECT 14.660 179.515 14.830 180.865 ;
      RECT 17.220 179.515 17.390 180.865 ;
      RECT 12.100 179.855 12.270 180.885 ;
      RECT 13.380 179.855 13.550 180.885 ;
      RECT 15.940 179.855 16.110 181.285 ;
      RECT 18.500 179.855 18.670 180.885 ;
      RECT 19.780 179.855 19.950 180.885 ;
      RECT 12.460 181.515 19.590 181.685 ;
      RECT 1.900 182.480 20.720 182.650 ;
      RECT 1.900 184.950 20.890 185.120 ;
      RECT 1.900 185.120 2.070 188.480 ;
      RECT 20.720 185.120 20.890 188.650 ;
      RECT 14.660 185.515 14.830 186.865 ;
      RECT 17.220 185.515 17.390 186.865 ;
      RECT 12.100 185.855 12.270 186.885 ;
      RECT 13.380 185.855 13.550 186.885 ;
      RECT 15.940 185.855 16.110 187.285 ;
      RECT 18.500 185.855 18.670 186.885 ;
      RECT 19.780 185.855 19.950 186.885 ;
      RECT 12.460 187.515 19.590 187.685 ;
      RECT 1.900 188.480 20.720 188.650 ;
      RECT 1.900 190.950 23.470 191.120 ;
      RECT 1.900 191.120 2.070 204.880 ;
      RECT 23.300 191.120 23.470 205.050 ;
      RECT 12.380 191.915 22.230 192.085 ;
      RECT 12.100 192.315 12.270 202.805 ;
      RECT 13.380 192.315 13.550 202.805 ;
      RECT 15.940 192.315 16.110 202.805 ;
      RECT 18.500 192.315 18.670 202.805 ;
      RECT 21.060 192.315 21.230 202.805 ;
      RECT 22.340 192.315 22.510 202.805 ;
      RECT 14.660 192.955 14.830 202.885 ;
      RECT 17.220 192.955 17.390 203.285 ;
      RECT 19.780 192.955 19.950 203.685 ;
      RECT 13.740 203.915 20.870 204.085 ;
      RECT 1.900 204.880 23.300 205.050 ;
      RECT 1.900 207.350 17.880 207.520 ;
      RECT 1.900 207.520 2.070 212.880 ;
      RECT 17.710 207.520 17.880 213.050 ;
      RECT 14.760 208.315 16.450 208.485 ;
      RECT 14.380 208.715 14.550 211.295 ;
      RECT 12.100 209.265 12.270 211.295 ;
      RECT 16.660 209.265 16.830 211.685 ;
      RECT 12.480 211.915 14.170 212.085 ;
      RECT 1.900 212.880 17.710 213.050 ;
      RECT 1.900 215.350 15.730 215.520 ;
      RECT 1.900 215.520 2.070 220.080 ;
      RECT 15.560 215.520 15.730 220.250 ;
      RECT 13.770 216.315 14.440 216.485 ;
      RECT 13.380 216.715 13.550 218.285 ;
      RECT 12.100 217.275 12.270 218.485 ;
      RECT 14.660 217.275 14.830 218.885 ;
      RECT 12.490 219.115 13.160 219.285 ;
      RECT 1.900 220.080 15.560 220.250 ;
      RECT 1.900 222.550 15.730 222.720 ;
      RECT 1.900 222.720 2.070 227.280 ;
      RECT 15.560 222.720 15.730 227.450 ;
      RECT 13.770 223.515 14.440 223.685 ;
      RECT 13.380 223.915 13.550 225.485 ;
      RECT 12.100 224.475 12.270 225.685 ;
      RECT 14.660 224.475 14.830 226.085 ;
      RECT 12.490 226.315 13.160 226.485 ;
      RECT 1.900 227.280 15.560 227.450 ;
      RECT 1.900 229.750 52.710 229.920 ;
      RECT 1.900 229.920 2.070 238.880 ;
      RECT 52.540 229.920 52.710 239.050 ;
      RECT 12.350 230.715 51.440 230.885 ;
      RECT 14.710 231.115 14.880 236.955 ;
      RECT 15.970 231.115 16.140 236.955 ;
      RECT 18.670 231.115 18.840 236.955 ;
      RECT 19.930 231.115 20.100 236.955 ;
      RECT 22.630 231.115 22.800 236.955 ;
      RECT 23.890 231.115 24.060 236.955 ;
      RECT 26.590 231.115 26.760 236.955 ;
      RECT 27.850 231.115 28.020 236.955 ;
      RECT 30.550 231.115 30.720 236.955 ;
      RECT 31.810 231.115 31.980 236.955 ;
      RECT 33.070 231.115 33.240 236.955 ;
      RECT 35.770 231.115 35.940 236.955 ;
      RECT 37.030 231.115 37.200 236.955 ;
      RECT 39.730 231.115 39.900 236.955 ;
      RECT 40.990 231.115 41.160 236.955 ;
      RECT 43.690 231.115 43.860 236.955 ;
      RECT 44.950 231.115 45.120 236.955 ;
      RECT 47.650 231.115 47.820 236.955 ;
      RECT 48.910 231.115 49.080 236.955 ;
      RECT 12.100 231.515 12.270 236.955 ;
      RECT 12.730 231.515 12.900 236.955 ;
      RECT 13.990 231.515 14.160 236.955 ;
      RECT 16.690 231.515 16.860 236.955 ;
      RECT 17.950 231.515 18.120 236.955 ;
      RECT 20.650 231.515 20.820 236.955 ;
      RECT 21.910 231.515 22.080 236.955 ;
      RECT 24.610 231.515 24.780 236.955 ;
      RECT 25.870 231.515 26.040 236.955 ;
      RECT 28.570 231.515 28.740 236.955 ;
      RECT 29.830 231.515 30.000 236.955 ;
      RECT 33.790 231.515 33.960 236.955 ;
      RECT 35.050 231.515 35.220 236.955 ;
      RECT 37.750 231.515 37.920 236.955 ;
      RECT 39.010 231.515 39.180 236.955 ;
      RECT 41.710 231.515 41.880 236.955 ;
      RECT 42.970 231.515 43.140 236.955 ;
      RECT 45.670 231.515 45.840 236.955 ;
      RECT 46.930 231.515 47.100 236.955 ;
      RECT 49.630 231.515 49.800 236.955 ;
      RECT 50.890 231.515 51.060 236.955 ;
      RECT 51.520 231.515 51.690 236.955 ;
      RECT 13.360 232.205 13.530 237.285 ;
      RECT 15.340 232.205 15.510 237.685 ;
      RECT 17.320 232.205 17.490 237.285 ;
      RECT 19.300 232.205 19.470 237.685 ;
      RECT 21.280 232.205 21.450 237.285 ;
      RECT 23.260 232.205 23.430 237.685 ;
      RECT 25.240 232.205 25.410 237.285 ;
      RECT 27.220 232.205 27.390 237.685 ;
      RECT 29.200 232.205 29.370 237.285 ;
      RECT 31.180 232.205 31.350 237.685 ;
      RECT 32.440 232.205 32.610 237.685 ;
      RECT 34.420 232.205 34.590 237.285 ;
      RECT 36.400 232.205 36.570 237.685 ;
      RECT 38.380 232.205 38.550 237.285 ;
      RECT 40.360 232.205 40.530 237.685 ;
      RECT 42.340 232.205 42.510 237.285 ;
      RECT 44.320 232.205 44.490 237.685 ;
      RECT 46.300 232.205 46.470 237.285 ;
      RECT 48.280 232.205 48.450 237.685 ;
      RECT 50.260 232.205 50.430 237.285 ;
      RECT 13.030 237.915 50.760 238.085 ;
      RECT 1.900 238.880 52.540 239.050 ;
      RECT 1.260 244.710 59.370 244.880 ;
      RECT 1.260 244.880 1.430 255.120 ;
      RECT 59.200 244.880 59.370 255.290 ;
      RECT 1.900 245.350 58.730 245.520 ;
      RECT 1.900 245.520 2.070 254.480 ;
      RECT 58.560 245.520 58.730 254.650 ;
      RECT 12.440 246.315 57.650 246.485 ;
      RECT 15.160 246.715 15.330 252.555 ;
      RECT 16.720 246.715 16.890 252.555 ;
      RECT 19.720 246.715 19.890 252.555 ;
      RECT 21.280 246.715 21.450 252.555 ;
      RECT 24.280 246.715 24.450 252.555 ;
      RECT 25.840 246.715 26.010 252.555 ;
      RECT 28.840 246.715 29.010 252.555 ;
      RECT 30.400 246.715 30.570 252.555 ;
      RECT 33.400 246.715 33.570 252.555 ;
      RECT 34.960 246.715 35.130 252.555 ;
      RECT 36.520 246.715 36.690 252.555 ;
      RECT 39.520 246.715 39.690 252.555 ;
      RECT 41.080 246.715 41.250 252.555 ;
      RECT 44.080 246.715 44.250 252.555 ;
      RECT 45.640 246.715 45.810 252.555 ;
      RECT 48.640 246.715 48.810 252.555 ;
      RECT 50.200 246.715 50.370 252.555 ;
      RECT 53.200 246.715 53.370 252.555 ;
      RECT 54.760 246.715 54.930 252.555 ;
      RECT 12.100 247.115 12.270 252.555 ;
      RECT 12.880 247.115 13.050 252.555 ;
      RECT 14.440 247.115 14.610 252.555 ;
      RECT 17.440 247.115 17.610 252.555 ;
      RECT 19.000 247.115 19.170 252.555 ;
      RECT 22.000 247.115 22.170 252.555 ;
      RECT 23.560 247.115 23.730 252.555 ;
      RECT 26.560 247.115 26.730 252.555 ;
      RECT 28.120 247.115 28.290 252.555 ;
      RECT 31.120 247.115 31.290 252.555 ;
      RECT 32.680 247.115 32.850 252.555 ;
      RECT 37.240 247.115 37.410 252.555 ;
      RECT 38.800 247.115 38.970 252.555 ;
      RECT 41.800 247.115 41.970 252.555 ;
      RECT 43.360 247.115 43.530 252.555 ;
      RECT 46.360 247.115 46.530 252.555 ;
      RECT 47.920 247.115 48.090 252.555 ;
      RECT 50.920 247.115 51.090 252.555 ;
      RECT 52.480 247.115 52.650 252.555 ;
      RECT 55.480 247.115 55.650 252.555 ;
      RECT 57.040 247.115 57.210 252.555 ;
      RECT 57.820 247.115 57.990 252.555 ;
      RECT 13.660 247.805 13.830 252.885 ;
      RECT 15.940 247.805 16.110 253.285 ;
      RECT 18.220 247.805 18.390 252.885 ;
      RECT 20.500 247.805 20.670 253.285 ;
      RECT 22.780 247.805 22.950 252.885 ;
      RECT 25.060 247.805 25.230 253.285 ;
      RECT 27.340 247.805 27.510 252.885 ;
      RECT 29.620 247.805 29.790 253.285 ;
      RECT 31.900 247.805 32.070 252.885 ;
      RECT 34.180 247.805 34.350 253.285 ;
      RECT 35.740 247.805 35.910 253.285 ;
      RECT 38.020 247.805 38.190 252.885 ;
      RECT 40.300 247.805 40.470 253.285 ;
      RECT 42.580 247.805 42.750 252.885 ;
      RECT 44.860 247.805 45.030 253.285 ;
      RECT 47.140 247.805 47.310 252.885 ;
      RECT 49.420 247.805 49.590 253.285 ;
      RECT 51.700 247.805 51.870 252.885 ;
      RECT 53.980 247.805 54.150 253.285 ;
      RECT 56.260 247.805 56.430 252.885 ;
      RECT 13.120 253.515 56.970 253.685 ;
      RECT 1.900 254.480 58.560 254.650 ;
      RECT 1.260 255.120 59.200 255.290 ;
      RECT 1.900 260.950 21.750 261.120 ;
      RECT 1.900 261.120 2.070 265.280 ;
      RECT 21.580 261.120 21.750 265.450 ;
      RECT 16.740 261.915 20.470 262.085 ;
      RECT 16.380 262.315 16.550 263.295 ;
      RECT 12.100 262.965 12.270 263.685 ;
      RECT 20.660 262.965 20.830 264.085 ;
      RECT 12.460 264.315 16.190 264.485 ;
      RECT 1.900 265.280 21.580 265.450 ;
      RECT 1.900 267.750 31.640 267.920 ;
      RECT 1.900 267.920 2.070 273.280 ;
      RECT 31.470 267.920 31.640 273.450 ;
      RECT 12.470 268.715 30.140 268.885 ;
      RECT 12.100 269.115 12.270 270.810 ;
      RECT 14.380 269.115 14.550 270.810 ;
      RECT 18.940 269.115 19.110 270.810 ;
      RECT 23.500 269.115 23.670 270.810 ;
      RECT 28.060 269.115 28.230 270.810 ;
      RECT 30.340 269.115 30.510 270.810 ;
      RECT 16.660 269.800 16.830 271.285 ;
      RECT 21.220 269.800 21.390 271.685 ;
      RECT 25.780 269.800 25.950 272.085 ;
      RECT 14.680 272.315 27.930 272.485 ;
      RECT 1.900 273.280 31.470 273.450 ;
      RECT 1.900 275.750 21.750 275.920 ;
      RECT 1.900 275.920 2.070 280.080 ;
      RECT 21.580 275.920 21.750 280.250 ;
      RECT 16.740 276.715 20.470 276.885 ;
      RECT 16.380 277.115 16.550 278.095 ;
      RECT 12.100 277.765 12.270 278.485 ;
      RECT 20.660 277.765 20.830 278.885 ;
      RECT 12.460 279.115 16.190 279.285 ;
      RECT 1.900 280.080 21.580 280.250 ;
      RECT 1.900 282.550 29.920 282.720 ;
      RECT 1.900 282.720 2.070 287.280 ;
      RECT 29.750 282.720 29.920 287.450 ;
      RECT 20.700 283.515 28.510 283.685 ;
      RECT 20.380 283.915 20.550 285.485 ;
      RECT 12.100 284.475 12.270 285.685 ;
      RECT 28.660 284.475 28.830 286.085 ;
      RECT 12.420 286.315 20.230 286.485 ;
      RECT 1.900 287.280 29.750 287.450 ;
      RECT 1.900 289.750 20.890 289.920 ;
      RECT 1.900 289.920 2.070 296.480 ;
      RECT 20.720 289.920 20.890 296.650 ;
      RECT 14.660 290.315 14.830 294.525 ;
      RECT 17.220 290.315 17.390 294.525 ;
      RECT 12.100 290.795 12.270 294.885 ;
      RECT 13.380 290.795 13.550 294.885 ;
      RECT 15.940 290.795 16.110 295.285 ;
      RECT 18.500 290.795 18.670 294.885 ;
      RECT 19.780 290.795 19.950 294.885 ;
      RECT 12.460 295.515 19.590 295.685 ;
      RECT 1.900 296.480 20.720 296.650 ;
      RECT 1.900 298.950 20.890 299.120 ;
      RECT 1.900 299.120 2.070 303.680 ;
      RECT 20.720 299.120 20.890 303.850 ;
      RECT 14.660 299.515 14.830 301.875 ;
      RECT 17.220 299.515 17.390 301.875 ;
      RECT 12.100 299.845 12.270 302.085 ;
      RECT 13.380 299.845 13.550 302.085 ;
      RECT 15.940 299.845 16.110 302.485 ;
      RECT 18.500 299.845 18.670 302.085 ;
      RECT 19.780 299.845 19.950 302.085 ;
      RECT 12.460 302.715 19.590 302.885 ;
      RECT 1.900 303.680 20.720 303.850 ;
      RECT 1.900 306.150 26.910 306.320 ;
      RECT 1.900 306.320 2.070 312.880 ;
      RECT 26.740 306.320 26.910 313.050 ;
      RECT 16.660 306.715 16.830 310.925 ;
      RECT 21.220 306.715 21.390 310.925 ;
      RECT 12.100 307.195 12.270 311.285 ;
      RECT 14.380 307.195 14.550 311.285 ;
      RECT 18.940 307.195 19.110 311.685 ;
      RECT 23.500 307.195 23.670 311.285 ;
      RECT 25.780 307.195 25.950 311.285 ;
      RECT 12.400 311.915 25.650 312.085 ;
      RECT 1.900 312.880 26.740 313.050 ;
      RECT 1.900 315.350 22.180 315.520 ;
      RECT 1.900 315.520 2.070 320.080 ;
      RECT 22.010 315.520 22.180 320.250 ;
      RECT 12.330 316.315 21.160 316.485 ;
      RECT 12.100 316.715 12.270 318.410 ;
      RECT 14.380 316.715 14.550 318.410 ;
      RECT 18.940 316.715 19.110 318.410 ;
      RECT 21.220 316.715 21.390 318.410 ;
      RECT 16.660 317.400 16.830 318.885 ;
      RECT 14.710 319.115 18.780 319.285 ;
      RECT 1.900 320.080 22.010 320.250 ;
      RECT 1.900 322.550 18.310 322.720 ;
      RECT 1.900 322.720 2.070 330.080 ;
      RECT 18.140 322.720 18.310 330.250 ;
      RECT 12.370 323.515 17.120 323.685 ;
      RECT 12.100 323.915 12.270 328.345 ;
      RECT 13.380 323.915 13.550 328.345 ;
      RECT 15.940 323.915 16.110 328.345 ;
      RECT 17.220 323.915 17.390 328.345 ;
      RECT 14.660 324.615 14.830 328.485 ;
      RECT 13.730 329.115 15.760 329.285 ;
      RECT 1.900 330.080 18.140 330.250 ;
      RECT 0.610 332.550 60.450 332.720 ;
      RECT 0.610 332.720 0.780 360.080 ;
      RECT 60.280 332.720 60.450 360.250 ;
      RECT 1.900 334.150 59.160 334.320 ;
      RECT 1.900 334.320 2.070 347.680 ;
      RECT 58.990 334.320 59.160 347.850 ;
      RECT 12.450 335.115 58.000 335.285 ;
      RECT 12.100 335.515 12.270 346.005 ;
      RECT 14.380 335.515 14.550 346.005 ;
      RECT 18.940 335.515 19.110 346.005 ;
      RECT 19.660 335.515 19.830 346.005 ;
      RECT 24.220 335.515 24.390 346.005 ;
      RECT 24.940 335.515 25.110 346.005 ;
      RECT 29.500 335.515 29.670 346.005 ;
      RECT 30.220 335.515 30.390 346.005 ;
      RECT 34.780 335.515 34.950 346.005 ;
      RECT 35.500 335.515 35.670 346.005 ;
      RECT 40.060 335.515 40.230 346.005 ;
      RECT 40.780 335.515 40.950 346.005 ;
      RECT 45.340 335.515 45.510 346.005 ;
      RECT 46.060 335.515 46.230 346.005 ;
      RECT 50.620 335.515 50.790 346.005 ;
      RECT 51.340 335.515 51.510 346.005 ;
      RECT 55.900 335.515 56.070 346.005 ;
      RECT 58.180 335.515 58.350 346.005 ;
      RECT 16.660 336.155 16.830 346.085 ;
      RECT 21.940 336.155 22.110 346.485 ;
      RECT 27.220 336.155 27.390 346.085 ;
      RECT 32.500 336.155 32.670 346.485 ;
      RECT 37.780 336.155 37.950 346.485 ;
      RECT 43.060 336.155 43.230 346.085 ;
      RECT 48.340 336.155 48.510 346.485 ;
      RECT 53.620 336.155 53.790 346.085 ;
      RECT 14.660 346.715 55.790 346.885 ;
      RECT 1.900 347.680 58.990 347.850 ;
      RECT 1.900 350.150 20.890 350.320 ;
      RECT 1.900 350.320 2.070 358.480 ;
      RECT 20.720 350.320 20.890 358.650 ;
      RECT 12.350 351.115 19.820 351.285 ;
      RECT 12.100 351.515 12.270 356.955 ;
      RECT 12.880 351.515 13.050 356.955 ;
      RECT 14.440 351.515 14.610 356.955 ;
      RECT 16.000 351.515 16.170 356.955 ;
      RECT 17.560 351.515 17.730 356.955 ;
      RECT 19.120 351.515 19.290 356.955 ;
      RECT 19.900 351.515 20.070 356.955 ;
      RECT 13.660 352.205 13.830 357.285 ;
      RECT 15.220 352.205 15.390 357.285 ;
      RECT 16.780 352.205 16.950 357.285 ;
      RECT 18.340 352.205 18.510 357.285 ;
      RECT 13.200 357.515 18.970 357.685 ;
      RECT 1.900 358.480 20.720 358.650 ;
      RECT 0.610 360.080 60.280 360.250 ;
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
      RECT 1.855 108.505 18.355 108.765 ;
      RECT 1.855 108.765 2.115 116.035 ;
      RECT 18.095 108.765 18.355 116.295 ;
      RECT 9.880 109.470 17.050 109.730 ;
      RECT 9.880 109.870 17.450 110.130 ;
      RECT 7.360 114.270 14.905 114.530 ;
      RECT 7.780 115.070 15.790 115.330 ;
      RECT 1.855 116.035 18.095 116.295 ;
      RECT 0.565 118.505 39.425 118.765 ;
      RECT 0.565 118.765 0.825 145.235 ;
      RECT 39.165 118.765 39.425 145.495 ;
      RECT 1.855 119.705 17.925 119.965 ;
      RECT 1.855 119.965 2.115 128.035 ;
      RECT 17.665 119.965 17.925 128.295 ;
      RECT 9.460 120.670 16.470 120.930 ;
      RECT 9.460 121.070 17.010 121.330 ;
      RECT 8.620 126.670 15.450 126.930 ;
      RECT 7.780 127.070 15.930 127.330 ;
      RECT 1.855 128.035 17.665 128.295 ;
      RECT 1.855 130.505 38.135 130.765 ;
      RECT 1.855 130.765 2.115 144.035 ;
      RECT 37.875 130.765 38.135 144.295 ;
      RECT 11.140 131.470 36.870 131.730 ;
      RECT 11.140 131.870 37.290 132.130 ;
      RECT 5.680 142.270 32.730 142.530 ;
      RECT 9.460 142.670 27.450 142.930 ;
      RECT 7.360 143.070 34.710 143.330 ;
      RECT 1.855 144.035 37.875 144.295 ;
      RECT 0.565 145.235 39.165 145.495 ;
      RECT 1.855 147.705 18.355 147.965 ;
      RECT 1.855 147.965 2.115 153.235 ;
      RECT 18.095 147.965 18.355 153.495 ;
      RECT 11.140 148.670 17.050 148.930 ;
      RECT 11.140 149.070 17.450 149.330 ;
      RECT 7.780 151.470 14.905 151.730 ;
      RECT 5.260 152.270 15.790 152.530 ;
      RECT 1.855 153.235 18.095 153.495 ;
      RECT 1.855 155.705 18.355 155.965 ;
      RECT 1.855 155.965 2.115 169.235 ;
      RECT 18.095 155.965 18.355 169.495 ;
      RECT 8.200 156.670 17.050 156.930 ;
      RECT 8.200 157.070 17.450 157.330 ;
      RECT 7.780 167.470 14.905 167.730 ;
      RECT 6.940 168.270 15.790 168.530 ;
      RECT 1.855 169.235 18.095 169.495 ;
      RECT 1.855 171.705 26.955 171.965 ;
      RECT 1.855 171.965 2.115 176.435 ;
      RECT 26.695 171.965 26.955 176.695 ;
      RECT 11.140 172.270 21.450 172.530 ;
      RECT 7.780 174.670 26.010 174.930 ;
      RECT 5.260 175.070 19.185 175.330 ;
      RECT 7.780 175.470 25.650 175.730 ;
      RECT 1.855 176.435 26.695 176.695 ;
      RECT 1.855 178.905 20.935 179.165 ;
      RECT 1.855 179.165 2.115 182.435 ;
      RECT 20.675 179.165 20.935 182.695 ;
      RECT 11.140 179.470 17.450 179.730 ;
      RECT 4.840 180.670 20.010 180.930 ;
      RECT 7.360 181.070 16.185 181.330 ;
      RECT 4.840 181.470 19.590 181.730 ;
      RECT 1.855 182.435 20.675 182.695 ;
      RECT 1.855 184.905 20.935 185.165 ;
      RECT 1.855 185.165 2.115 188.435 ;
      RECT 20.675 185.165 20.935 188.695 ;
      RECT 11.140 185.470 17.450 185.730 ;
      RECT 4.420 186.670 20.010 186.930 ;
      RECT 4.000 187.070 16.185 187.330 ;
      RECT 4.420 187.470 19.590 187.730 ;
      RECT 1.855 188.435 20.675 188.695 ;
      RECT 1.855 190.905 23.515 191.165 ;
      RECT 1.855 191.165 2.115 204.835 ;
      RECT 23.255 191.165 23.515 205.095 ;
      RECT 8.200 191.870 22.130 192.130 ;
      RECT 8.200 192.270 22.570 192.530 ;
      RECT 3.580 202.670 14.905 202.930 ;
      RECT 3.160 203.070 17.465 203.330 ;
      RECT 2.740 203.470 20.025 203.730 ;
      RECT 6.940 203.870 20.870 204.130 ;
      RECT 1.855 204.835 23.255 205.095 ;
      RECT 1.855 207.305 17.925 207.565 ;
      RECT 1.855 207.565 2.115 212.835 ;
      RECT 17.665 207.565 17.925 213.095 ;
      RECT 5.680 208.270 16.470 208.530 ;
      RECT 3.580 208.670 14.625 208.930 ;
      RECT 7.780 211.070 12.345 211.330 ;
      RECT 5.260 211.470 16.905 211.730 ;
      RECT 9.460 211.870 14.190 212.130 ;
      RECT 1.855 212.835 17.665 213.095 ;
      RECT 1.855 215.305 15.775 215.565 ;
      RECT 1.855 215.565 2.115 220.035 ;
      RECT 15.515 215.565 15.775 220.295 ;
      RECT 10.300 216.270 14.430 216.530 ;
      RECT 3.160 216.670 13.625 216.930 ;
      RECT 4.840 218.270 12.345 218.530 ;
      RECT 7.360 218.670 14.905 218.930 ;
      RECT 5.680 219.070 13.150 219.330 ;
      RECT 1.855 220.035 15.515 220.295 ;
      RECT 1.855 222.505 15.775 222.765 ;
      RECT 1.855 222.765 2.115 227.235 ;
      RECT 15.515 222.765 15.775 227.495 ;
      RECT 9.040 223.470 14.430 223.730 ;
      RECT 2.740 223.870 13.625 224.130 ;
      RECT 4.420 225.470 12.345 225.730 ;
      RECT 4.000 225.870 14.905 226.130 ;
      RECT 10.300 226.270 13.150 226.530 ;
      RECT 1.855 227.235 15.515 227.495 ;
      RECT 1.855 229.705 52.755 229.965 ;
      RECT 1.855 229.965 2.115 238.835 ;
      RECT 52.495 229.965 52.755 239.095 ;
      RECT 7.780 230.670 51.480 230.930 ;
      RECT 4.840 231.070 49.140 231.330 ;
      RECT 7.780 231.470 51.750 231.730 ;
      RECT 10.300 237.070 50.490 237.330 ;
      RECT 5.680 237.470 48.510 237.730 ;
      RECT 4.000 237.870 50.760 238.130 ;
      RECT 1.855 238.835 52.495 239.095 ;
      RECT 1.215 244.665 59.415 244.925 ;
      RECT 1.215 244.925 1.475 255.075 ;
      RECT 59.155 244.925 59.415 255.335 ;
      RECT 1.855 245.305 58.775 245.565 ;
      RECT 1.855 245.565 2.115 254.435 ;
      RECT 58.515 245.565 58.775 254.695 ;
      RECT 7.780 246.270 57.690 246.530 ;
      RECT 4.840 246.670 54.990 246.930 ;
      RECT 7.780 247.070 58.050 247.330 ;
      RECT 6.520 252.670 56.490 252.930 ;
      RECT 10.300 253.070 54.210 253.330 ;
      RECT 9.460 253.470 56.970 253.730 ;
      RECT 1.855 254.435 58.515 254.695 ;
      RECT 1.215 255.075 59.155 255.335 ;
      RECT 1.855 260.905 21.795 261.165 ;
      RECT 1.855 261.165 2.115 265.235 ;
      RECT 21.535 261.165 21.795 265.495 ;
      RECT 6.100 261.870 20.370 262.130 ;
      RECT 7.780 262.270 16.625 262.530 ;
      RECT 5.680 263.470 12.345 263.730 ;
      RECT 9.460 263.870 20.905 264.130 ;
      RECT 6.520 264.270 16.090 264.530 ;
      RECT 1.855 265.235 21.535 265.495 ;
      RECT 1.855 267.705 31.685 267.965 ;
      RECT 1.855 267.965 2.115 273.235 ;
      RECT 31.425 267.965 31.685 273.495 ;
      RECT 11.140 268.670 30.090 268.930 ;
      RECT 11.140 269.070 30.570 269.330 ;
      RECT 7.780 271.070 16.905 271.330 ;
      RECT 7.360 271.470 21.465 271.730 ;
      RECT 4.840 271.870 26.025 272.130 ;
      RECT 10.720 272.270 27.930 272.530 ;
      RECT 1.855 273.235 31.425 273.495 ;
      RECT 1.855 275.705 21.795 275.965 ;
      RECT 1.855 275.965 2.115 280.035 ;
      RECT 21.535 275.965 21.795 280.295 ;
      RECT 6.520 276.670 20.370 276.930 ;
      RECT 7.360 277.070 16.625 277.330 ;
      RECT 7.780 278.270 12.345 278.530 ;
      RECT 6.940 278.670 20.905 278.930 ;
      RECT 10.300 279.070 16.090 279.330 ;
      RECT 1.855 280.035 21.535 280.295 ;
      RECT 1.855 282.505 29.965 282.765 ;
      RECT 1.855 282.765 2.115 287.235 ;
      RECT 29.705 282.765 29.965 287.495 ;
      RECT 10.300 283.470 28.530 283.730 ;
      RECT 4.840 283.870 20.625 284.130 ;
      RECT 4.840 285.470 12.345 285.730 ;
      RECT 4.000 285.870 28.905 286.130 ;
      RECT 3.160 286.270 20.250 286.530 ;
      RECT 1.855 287.235 29.705 287.495 ;
      RECT 1.855 289.705 20.935 289.965 ;
      RECT 1.855 289.965 2.115 296.435 ;
      RECT 20.675 289.965 20.935 296.695 ;
      RECT 8.200 290.270 17.450 290.530 ;
      RECT 5.680 294.670 20.010 294.930 ;
      RECT 9.460 295.070 16.185 295.330 ;
      RECT 5.680 295.470 19.590 295.730 ;
      RECT 1.855 296.435 20.675 296.695 ;
      RECT 1.855 298.905 20.935 299.165 ;
      RECT 1.855 299.165 2.115 303.635 ;
      RECT 20.675 299.165 20.935 303.895 ;
      RECT 8.200 299.470 17.450 299.730 ;
      RECT 7.780 301.870 20.010 302.130 ;
      RECT 6.940 302.270 16.185 302.530 ;
      RECT 7.780 302.670 19.590 302.930 ;
      RECT 1.855 303.635 20.675 303.895 ;
      RECT 1.855 306.105 26.955 306.365 ;
      RECT 1.855 306.365 2.115 312.835 ;
      RECT 26.695 306.365 26.955 313.095 ;
      RECT 8.200 306.670 21.450 306.930 ;
      RECT 4.840 311.070 26.010 311.330 ;
      RECT 4.000 311.470 19.185 311.730 ;
      RECT 4.840 311.870 25.650 312.130 ;
      RECT 1.855 312.835 26.695 313.095 ;
      RECT 1.855 315.305 22.225 315.565 ;
      RECT 1.855 315.565 2.115 320.035 ;
      RECT 21.965 315.565 22.225 320.295 ;
      RECT 11.140 316.270 21.210 316.530 ;
      RECT 11.140 316.670 21.450 316.930 ;
      RECT 9.460 318.670 16.905 318.930 ;
      RECT 10.720 319.070 18.690 319.330 ;
      RECT 1.855 320.035 21.965 320.295 ;
      RECT 1.855 322.505 18.355 322.765 ;
      RECT 1.855 322.765 2.115 330.035 ;
      RECT 18.095 322.765 18.355 330.295 ;
      RECT 8.200 323.470 17.050 323.730 ;
      RECT 8.200 323.870 17.450 324.130 ;
      RECT 9.460 328.270 14.905 328.530 ;
      RECT 4.000 329.070 15.790 329.330 ;
      RECT 1.855 330.035 18.095 330.295 ;
      RECT 0.565 332.505 60.495 332.765 ;
      RECT 0.565 332.765 0.825 360.035 ;
      RECT 60.235 332.765 60.495 360.295 ;
      RECT 1.855 334.105 59.205 334.365 ;
      RECT 1.855 334.365 2.115 347.635 ;
      RECT 58.945 334.365 59.205 347.895 ;
      RECT 8.200 335.070 58.050 335.330 ;
      RECT 8.200 335.470 58.410 335.730 ;
      RECT 10.300 345.870 53.850 346.130 ;
      RECT 3.160 346.270 48.570 346.530 ;
      RECT 6.940 346.670 55.710 346.930 ;
      RECT 1.855 347.635 58.945 347.895 ;
      RECT 1.855 350.105 20.935 350.365 ;
      RECT 1.855 350.365 2.115 358.435 ;
      RECT 20.675 350.365 20.935 358.695 ;
      RECT 3.160 351.070 19.830 351.330 ;
      RECT 3.160 351.470 20.130 351.730 ;
      RECT 8.620 357.070 18.570 357.330 ;
      RECT 9.460 357.470 18.930 357.730 ;
      RECT 1.855 358.435 20.675 358.695 ;
      RECT 0.565 360.035 60.235 360.295 ;
    LAYER met2 ;
      RECT 11.160 0.450 11.440 320.350 ;
      RECT 10.740 5.015 11.020 319.385 ;
      RECT 10.320 5.415 10.600 237.385 ;
      RECT 9.900 5.815 10.180 18.985 ;
      RECT 9.480 13.015 9.760 105.385 ;
      RECT 9.060 13.415 9.340 223.785 ;
      RECT 9.900 24.215 10.180 110.185 ;
      RECT 8.640 24.615 8.920 85.785 ;
      RECT 8.220 35.015 8.500 360.350 ;
      RECT 7.800 47.815 8.080 115.385 ;
      RECT 7.380 48.215 7.660 114.585 ;
      RECT 6.960 54.615 7.240 60.185 ;
      RECT 6.540 59.415 6.820 276.985 ;
      RECT 6.120 61.015 6.400 69.385 ;
      RECT 6.960 61.415 7.240 204.185 ;
      RECT 6.120 84.215 6.400 262.185 ;
      RECT 9.480 120.615 9.760 212.185 ;
      RECT 8.640 126.615 8.920 357.385 ;
      RECT 7.800 127.015 8.080 167.785 ;
      RECT 5.700 142.215 5.980 237.785 ;
      RECT 7.380 143.015 7.660 218.985 ;
      RECT 5.280 152.215 5.560 211.785 ;
      RECT 7.800 174.615 8.080 211.385 ;
      RECT 4.860 180.615 5.140 218.585 ;
      RECT 4.440 186.615 4.720 225.785 ;
      RECT 4.020 187.015 4.300 238.185 ;
      RECT 3.600 202.615 3.880 208.985 ;
      RECT 3.180 203.015 3.460 216.985 ;
      RECT 2.760 203.415 3.040 224.185 ;
      RECT 9.480 219.815 9.760 295.385 ;
      RECT 7.800 229.650 8.080 254.750 ;
      RECT 4.860 231.015 5.140 246.985 ;
      RECT 10.320 253.015 10.600 346.185 ;
      RECT 7.800 262.215 8.080 271.385 ;
      RECT 5.700 263.415 5.980 295.785 ;
      RECT 7.380 271.415 7.660 277.385 ;
      RECT 4.860 271.815 5.140 284.185 ;
      RECT 7.800 278.215 8.080 302.985 ;
      RECT 6.960 278.615 7.240 346.985 ;
      RECT 4.860 285.415 5.140 312.185 ;
      RECT 4.020 285.815 4.300 329.385 ;
      RECT 3.180 286.215 3.460 351.785 ;
      RECT 9.480 317.415 9.760 357.785 ;
    LAYER met3 ;
      RECT 21.550 95.060 33.360 105.340 ;
      RECT 6.935 95.435 21.550 95.765 ;
      RECT 9.875 96.235 21.150 96.565 ;
      RECT 30.095 159.860 41.905 170.140 ;
      RECT 0.920 160.235 11.465 160.565 ;
      RECT 7.775 161.035 30.095 161.365 ;
      RECT 0.920 162.235 11.045 162.565 ;
      RECT 5.255 163.035 29.695 163.365 ;
      RECT 30.095 171.460 56.905 196.740 ;
      RECT 8.195 171.835 30.095 172.165 ;
      RECT 6.935 172.635 29.695 172.965 ;
      RECT 0.920 197.835 8.525 198.165 ;
      RECT 26.710 198.260 38.520 208.540 ;
      RECT 10.295 198.635 26.710 198.965 ;
      RECT 3.995 199.435 26.310 199.765 ;
      RECT 21.120 209.860 29.930 217.140 ;
      RECT 5.675 210.235 21.120 210.565 ;
      RECT 7.355 211.035 20.720 211.365 ;
      RECT 55.950 218.660 67.760 228.940 ;
      RECT 6.515 219.035 55.950 219.365 ;
      RECT 9.455 219.835 55.550 220.165 ;
      RECT 0.920 239.035 5.165 239.365 ;
      RECT 0.920 242.235 8.105 242.565 ;
      RECT 0.920 243.035 8.945 243.365 ;
      RECT 30.150 300.260 43.960 312.540 ;
      RECT 10.295 300.635 30.150 300.965 ;
      RECT 6.935 301.435 29.750 301.765 ;
      RECT 25.365 317.060 39.175 329.340 ;
      RECT 9.455 317.435 25.365 317.765 ;
      RECT 3.995 318.235 24.965 318.565 ;
    LAYER met4 ;
      RECT 23.455 95.435 32.985 104.965 ;
      RECT 20.795 96.235 23.455 96.565 ;
      RECT 32.000 160.235 41.530 169.765 ;
      RECT 29.340 163.035 32.000 163.365 ;
      RECT 31.900 171.735 56.630 196.465 ;
      RECT 29.340 172.635 31.900 172.965 ;
      RECT 28.615 198.635 38.145 208.165 ;
      RECT 25.955 199.435 28.615 199.765 ;
      RECT 22.925 210.135 29.655 216.865 ;
      RECT 20.365 211.035 22.925 211.365 ;
      RECT 57.855 219.035 67.385 228.565 ;
      RECT 55.195 219.835 57.855 220.165 ;
      RECT 32.055 300.635 43.585 312.165 ;
      RECT 29.395 301.435 32.055 301.765 ;
      RECT 27.270 317.435 38.800 328.965 ;
      RECT 24.610 318.235 27.270 318.565 ;
  END
END cccii_p

END LIBRARY
