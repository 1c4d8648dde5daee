VERSION 5.8 ;
MACRO pcma
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 116.635 BY 27.47 ;
    PIN INJCT
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 114.875 0 115.075 0.33 ;
        END
    END INJCT
    PIN BIAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal2 ;
                RECT 0.74 0 0.94 0.33 ;
        END
    END BIAS
    PIN SEL1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 15.245 116.635 15.445 ;
        END
    END SEL1
    PIN SEL2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 15.655 116.635 15.855 ;
        END
    END SEL2
    PIN SEL3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 16.065 116.635 16.265 ;
        END
    END SEL3
    PIN SEL4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 16.475 116.635 16.675 ;
        END
    END SEL4
    PIN SEL5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 16.885 116.635 17.085 ;
        END
    END SEL5
    PIN SEL6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 17.295 116.635 17.495 ;
        END
    END SEL6
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 116.305 12.315 116.635 12.515 ;
        END
    END VDD
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0.03 1.23 0.33 ;
        END
    END VSS
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.03 0.33 27.44 ;
            RECT 0.03 0.03 116.605 0.33 ;
            RECT 0.03 27.14 116.605 27.44 ;
            RECT 1.75 0.68 1.96 3.87 ;
            RECT 1.75 3.61 7.34 3.87 ;
            RECT 1.75 4.27 1.96 7.46 ;
            RECT 1.75 7.2 7.34 7.46 ;
            RECT 1.75 7.86 1.96 11.05 ;
            RECT 1.75 10.79 7.34 11.05 ;
            RECT 1.75 11.45 1.96 15.02 ;
            RECT 1.75 18.13 1.96 20.5 ;
            RECT 1.75 20.24 7.34 20.5 ;
            RECT 1.75 21.12 1.96 23.49 ;
            RECT 1.75 23.23 7.34 23.49 ;
            RECT 1.75 24.11 1.96 26.48 ;
            RECT 1.75 26.22 7.34 26.48 ;
            RECT 1.935 15.2 2.285 15.46 ;
            RECT 1.98 15.2 2.24 15.49 ;
            RECT 2.26 11.45 2.47 15.02 ;
            RECT 2.77 11.45 2.98 15.02 ;
            RECT 2.955 15.2 3.305 15.46 ;
            RECT 3 15.2 3.26 15.9 ;
            RECT 3.28 11.45 3.49 15.02 ;
            RECT 3.79 11.45 4 15.02 ;
            RECT 3.975 15.2 4.325 15.46 ;
            RECT 4.02 15.2 4.28 15.49 ;
            RECT 4.3 11.45 4.51 15.02 ;
            RECT 5.22 11.45 5.43 15.02 ;
            RECT 5.405 15.2 5.755 15.46 ;
            RECT 5.45 15.2 5.71 15.9 ;
            RECT 5.73 11.45 5.94 15.02 ;
            RECT 6.24 11.45 6.45 15.02 ;
            RECT 6.425 15.2 6.775 15.46 ;
            RECT 6.47 15.2 6.73 15.49 ;
            RECT 6.75 11.45 6.96 15.02 ;
            RECT 7.13 0.68 7.34 3.87 ;
            RECT 7.13 4.27 7.34 7.46 ;
            RECT 7.13 7.86 7.34 11.05 ;
            RECT 7.13 18.13 7.34 20.5 ;
            RECT 7.13 21.12 7.34 23.49 ;
            RECT 7.13 24.11 7.34 26.48 ;
            RECT 7.26 11.45 7.47 15.02 ;
            RECT 7.64 0.68 7.85 3.43 ;
            RECT 7.64 4.27 7.85 7.02 ;
            RECT 7.64 7.86 7.85 10.61 ;
            RECT 7.64 18.13 7.85 20.06 ;
            RECT 7.64 21.12 7.85 23.05 ;
            RECT 7.64 24.11 7.85 26.04 ;
            RECT 8.095 3.61 12.775 3.87 ;
            RECT 8.095 7.2 12.775 7.46 ;
            RECT 8.095 10.79 12.775 11.05 ;
            RECT 8.095 20.24 13.23 20.5 ;
            RECT 8.095 23.23 13.23 23.49 ;
            RECT 8.095 26.22 13.23 26.48 ;
            RECT 8.11 11.45 8.32 15.02 ;
            RECT 8.295 15.2 8.645 15.46 ;
            RECT 8.34 15.2 8.6 15.49 ;
            RECT 8.62 11.45 8.83 15.02 ;
            RECT 9.13 11.45 9.34 15.02 ;
            RECT 9.315 15.2 9.665 15.46 ;
            RECT 9.36 15.2 9.62 15.49 ;
            RECT 9.64 11.45 9.85 15.02 ;
            RECT 10.15 11.45 10.36 15.02 ;
            RECT 10.305 3.61 10.565 3.9 ;
            RECT 10.305 7.2 10.565 7.49 ;
            RECT 10.305 10.79 10.565 11.08 ;
            RECT 10.335 15.2 10.685 15.46 ;
            RECT 10.38 15.2 10.64 15.9 ;
            RECT 10.66 11.45 10.87 15.02 ;
            RECT 11.17 11.45 11.38 15.02 ;
            RECT 11.355 15.2 11.705 15.46 ;
            RECT 11.4 15.2 11.66 16.31 ;
            RECT 11.68 11.45 11.89 15.02 ;
            RECT 12.19 11.45 12.4 15.02 ;
            RECT 12.375 15.2 12.725 15.46 ;
            RECT 12.42 15.2 12.68 15.9 ;
            RECT 12.7 11.45 12.91 15.02 ;
            RECT 13.02 0.68 13.23 3.43 ;
            RECT 13.02 4.27 13.23 7.02 ;
            RECT 13.02 7.86 13.23 10.61 ;
            RECT 13.02 18.13 13.23 20.5 ;
            RECT 13.02 21.12 13.23 23.49 ;
            RECT 13.02 24.11 13.23 26.48 ;
            RECT 13.53 0.68 13.74 3.43 ;
            RECT 13.53 4.27 13.74 7.02 ;
            RECT 13.53 7.86 13.74 10.61 ;
            RECT 13.53 18.13 13.74 20.06 ;
            RECT 13.53 21.12 13.74 23.05 ;
            RECT 13.53 24.11 13.74 26.04 ;
            RECT 13.62 11.45 13.83 15.02 ;
            RECT 13.805 15.2 14.155 15.46 ;
            RECT 13.85 15.2 14.11 16.31 ;
            RECT 13.985 3.61 18.665 3.87 ;
            RECT 13.985 7.2 18.665 7.46 ;
            RECT 13.985 10.79 18.665 11.05 ;
            RECT 13.985 20.24 19.12 20.5 ;
            RECT 13.985 23.23 19.12 23.49 ;
            RECT 13.985 26.22 19.12 26.48 ;
            RECT 14.13 11.45 14.34 15.02 ;
            RECT 14.64 11.45 14.85 15.02 ;
            RECT 14.825 15.2 15.175 15.46 ;
            RECT 14.87 15.2 15.13 15.9 ;
            RECT 15.15 11.45 15.36 15.02 ;
            RECT 15.66 11.45 15.87 15.02 ;
            RECT 16.195 3.61 16.455 3.9 ;
            RECT 16.195 7.2 16.455 7.49 ;
            RECT 16.195 10.79 16.455 11.08 ;
            RECT 16.51 11.45 16.72 15.02 ;
            RECT 16.695 15.2 17.045 15.46 ;
            RECT 16.74 15.2 17 15.9 ;
            RECT 17.02 11.45 17.23 15.02 ;
            RECT 17.53 11.45 17.74 15.02 ;
            RECT 17.715 15.2 18.065 15.46 ;
            RECT 17.76 15.2 18.02 15.9 ;
            RECT 18.04 11.45 18.25 15.02 ;
            RECT 18.55 11.45 18.76 15.02 ;
            RECT 18.735 15.2 19.085 15.46 ;
            RECT 18.78 15.2 19.04 15.9 ;
            RECT 18.91 0.68 19.12 3.43 ;
            RECT 18.91 4.27 19.12 7.02 ;
            RECT 18.91 7.86 19.12 10.61 ;
            RECT 18.91 18.13 19.12 20.5 ;
            RECT 18.91 21.12 19.12 23.49 ;
            RECT 18.91 24.11 19.12 26.48 ;
            RECT 19.06 11.45 19.27 15.02 ;
            RECT 19.42 0.68 19.63 3.43 ;
            RECT 19.42 4.27 19.63 7.02 ;
            RECT 19.42 7.86 19.63 10.61 ;
            RECT 19.42 18.13 19.63 20.06 ;
            RECT 19.42 21.12 19.63 23.05 ;
            RECT 19.42 24.11 19.63 26.04 ;
            RECT 19.57 11.45 19.78 15.02 ;
            RECT 19.755 15.2 20.105 15.46 ;
            RECT 19.8 15.2 20.06 16.31 ;
            RECT 19.875 3.61 24.555 3.87 ;
            RECT 19.875 7.2 24.555 7.46 ;
            RECT 19.875 10.79 25.01 11.05 ;
            RECT 19.875 20.24 25.01 20.5 ;
            RECT 19.875 23.23 25.01 23.49 ;
            RECT 19.875 26.22 24.555 26.48 ;
            RECT 20.08 11.45 20.29 15.02 ;
            RECT 20.59 11.45 20.8 15.02 ;
            RECT 20.775 15.2 21.125 15.46 ;
            RECT 20.82 15.2 21.08 16.72 ;
            RECT 21.1 11.45 21.31 15.02 ;
            RECT 21.61 11.45 21.82 15.02 ;
            RECT 21.795 15.2 22.145 15.46 ;
            RECT 21.84 15.2 22.1 16.31 ;
            RECT 22.085 3.61 22.345 3.9 ;
            RECT 22.085 7.2 22.345 7.49 ;
            RECT 22.085 10.79 22.345 11.08 ;
            RECT 22.085 26.22 22.345 26.51 ;
            RECT 22.12 11.45 22.33 15.02 ;
            RECT 23.04 11.45 23.25 15.02 ;
            RECT 23.225 15.2 23.575 15.46 ;
            RECT 23.27 15.2 23.53 16.72 ;
            RECT 23.55 11.45 23.76 15.02 ;
            RECT 24.06 11.45 24.27 15.02 ;
            RECT 24.245 15.2 24.595 15.46 ;
            RECT 24.29 15.2 24.55 16.31 ;
            RECT 24.57 11.45 24.78 15.02 ;
            RECT 24.8 0.68 25.01 3.43 ;
            RECT 24.8 4.27 25.01 7.02 ;
            RECT 24.8 7.86 25.01 11.05 ;
            RECT 24.8 18.13 25.01 20.5 ;
            RECT 24.8 21.12 25.01 23.49 ;
            RECT 24.8 24.11 25.01 26.04 ;
            RECT 25.08 11.45 25.29 15.02 ;
            RECT 25.31 0.68 25.52 3.43 ;
            RECT 25.31 4.27 25.52 7.02 ;
            RECT 25.31 7.86 25.52 10.61 ;
            RECT 25.31 18.13 25.52 20.06 ;
            RECT 25.31 21.12 25.52 23.05 ;
            RECT 25.31 24.11 25.52 26.04 ;
            RECT 25.765 3.61 30.445 3.87 ;
            RECT 25.765 7.2 30.445 7.46 ;
            RECT 25.765 10.79 30.9 11.05 ;
            RECT 25.765 20.24 30.9 20.5 ;
            RECT 25.765 23.23 30.9 23.49 ;
            RECT 25.765 26.22 30.445 26.48 ;
            RECT 25.93 11.45 26.14 15.02 ;
            RECT 26.115 15.2 26.465 15.46 ;
            RECT 26.16 15.2 26.42 16.31 ;
            RECT 26.44 11.45 26.65 15.02 ;
            RECT 26.95 11.45 27.16 15.02 ;
            RECT 27.135 15.2 27.485 15.46 ;
            RECT 27.18 15.2 27.44 16.31 ;
            RECT 27.46 11.45 27.67 15.02 ;
            RECT 27.97 11.45 28.18 15.02 ;
            RECT 27.975 3.61 28.235 3.9 ;
            RECT 27.975 7.2 28.235 7.49 ;
            RECT 27.975 10.79 28.235 11.08 ;
            RECT 27.975 26.22 28.235 26.51 ;
            RECT 28.155 15.2 28.505 15.46 ;
            RECT 28.2 15.2 28.46 16.31 ;
            RECT 28.48 11.45 28.69 15.02 ;
            RECT 28.99 11.45 29.2 15.02 ;
            RECT 29.175 15.2 29.525 15.46 ;
            RECT 29.22 15.2 29.48 16.31 ;
            RECT 29.5 11.45 29.71 15.02 ;
            RECT 30.01 11.45 30.22 15.02 ;
            RECT 30.195 15.2 30.545 15.46 ;
            RECT 30.24 15.2 30.5 16.31 ;
            RECT 30.52 11.45 30.73 15.02 ;
            RECT 30.69 0.68 30.9 3.43 ;
            RECT 30.69 4.27 30.9 7.02 ;
            RECT 30.69 7.86 30.9 11.05 ;
            RECT 30.69 18.13 30.9 20.5 ;
            RECT 30.69 21.12 30.9 23.49 ;
            RECT 30.69 24.11 30.9 26.04 ;
            RECT 31.03 11.45 31.24 15.02 ;
            RECT 31.2 0.68 31.41 3.43 ;
            RECT 31.2 4.27 31.41 7.02 ;
            RECT 31.2 7.86 31.41 10.61 ;
            RECT 31.2 18.13 31.41 20.06 ;
            RECT 31.2 21.12 31.41 23.05 ;
            RECT 31.2 24.11 31.41 26.04 ;
            RECT 31.215 15.2 31.565 15.46 ;
            RECT 31.26 15.2 31.52 16.31 ;
            RECT 31.54 11.45 31.75 15.02 ;
            RECT 31.655 3.61 36.335 3.87 ;
            RECT 31.655 7.2 36.335 7.46 ;
            RECT 31.655 10.79 36.79 11.05 ;
            RECT 31.655 20.24 36.79 20.5 ;
            RECT 31.655 23.23 36.79 23.49 ;
            RECT 31.655 26.22 36.335 26.48 ;
            RECT 32.05 11.45 32.26 15.02 ;
            RECT 32.235 15.2 32.585 15.46 ;
            RECT 32.28 15.2 32.54 16.31 ;
            RECT 32.56 11.45 32.77 15.02 ;
            RECT 33.07 11.45 33.28 15.02 ;
            RECT 33.255 15.2 33.605 15.46 ;
            RECT 33.3 15.2 33.56 16.31 ;
            RECT 33.58 11.45 33.79 15.02 ;
            RECT 33.865 3.61 34.125 3.9 ;
            RECT 33.865 7.2 34.125 7.49 ;
            RECT 33.865 10.79 34.125 11.08 ;
            RECT 33.865 26.22 34.125 26.51 ;
            RECT 34.09 11.45 34.3 15.02 ;
            RECT 34.275 15.2 34.625 15.46 ;
            RECT 34.32 15.2 34.58 16.31 ;
            RECT 34.6 11.45 34.81 15.02 ;
            RECT 35.11 11.45 35.32 15.02 ;
            RECT 35.295 15.2 35.645 15.46 ;
            RECT 35.34 15.2 35.6 16.31 ;
            RECT 35.62 11.45 35.83 15.02 ;
            RECT 36.13 11.45 36.34 15.02 ;
            RECT 36.315 15.2 36.665 15.46 ;
            RECT 36.36 15.2 36.62 16.72 ;
            RECT 36.58 0.68 36.79 3.43 ;
            RECT 36.58 4.27 36.79 7.02 ;
            RECT 36.58 7.86 36.79 11.05 ;
            RECT 36.58 18.13 36.79 20.5 ;
            RECT 36.58 21.12 36.79 23.49 ;
            RECT 36.58 24.11 36.79 26.04 ;
            RECT 36.64 11.45 36.85 15.02 ;
            RECT 37.09 0.68 37.3 3.43 ;
            RECT 37.09 4.27 37.3 7.02 ;
            RECT 37.09 7.86 37.3 10.61 ;
            RECT 37.09 18.13 37.3 20.06 ;
            RECT 37.09 21.12 37.3 23.05 ;
            RECT 37.09 24.11 37.3 26.04 ;
            RECT 37.15 11.45 37.36 15.02 ;
            RECT 37.335 15.2 37.685 15.46 ;
            RECT 37.38 15.2 37.64 17.13 ;
            RECT 37.545 3.61 42.225 3.87 ;
            RECT 37.545 7.2 42.68 7.46 ;
            RECT 37.545 10.79 42.68 11.05 ;
            RECT 37.545 20.24 42.68 20.5 ;
            RECT 37.545 23.23 42.225 23.49 ;
            RECT 37.545 26.22 42.225 26.48 ;
            RECT 37.66 11.45 37.87 15.02 ;
            RECT 38.17 11.45 38.38 15.02 ;
            RECT 38.355 15.2 38.705 15.46 ;
            RECT 38.4 15.2 38.66 16.72 ;
            RECT 38.68 11.45 38.89 15.02 ;
            RECT 39.6 11.45 39.81 15.02 ;
            RECT 39.755 3.61 40.015 3.9 ;
            RECT 39.755 7.2 40.015 7.49 ;
            RECT 39.755 10.79 40.015 11.08 ;
            RECT 39.755 23.23 40.015 23.93 ;
            RECT 39.755 26.22 40.015 26.51 ;
            RECT 39.785 15.2 40.135 15.46 ;
            RECT 39.83 15.2 40.09 17.13 ;
            RECT 40.11 11.45 40.32 15.02 ;
            RECT 40.62 11.45 40.83 15.02 ;
            RECT 40.805 15.2 41.155 15.46 ;
            RECT 40.85 15.2 41.11 16.72 ;
            RECT 41.13 11.45 41.34 15.02 ;
            RECT 41.64 11.45 41.85 15.02 ;
            RECT 42.47 0.68 42.68 3.43 ;
            RECT 42.47 4.27 42.68 7.46 ;
            RECT 42.47 7.86 42.68 11.05 ;
            RECT 42.47 18.13 42.68 20.5 ;
            RECT 42.47 21.12 42.68 23.05 ;
            RECT 42.47 24.11 42.68 26.04 ;
            RECT 42.49 11.45 42.7 15.02 ;
            RECT 42.675 15.2 43.025 15.46 ;
            RECT 42.72 15.2 42.98 16.72 ;
            RECT 42.98 0.68 43.19 3.43 ;
            RECT 42.98 4.27 43.19 7.02 ;
            RECT 42.98 7.86 43.19 10.61 ;
            RECT 42.98 18.13 43.19 20.06 ;
            RECT 42.98 21.12 43.19 23.05 ;
            RECT 42.98 24.11 43.19 26.04 ;
            RECT 43 11.45 43.21 15.02 ;
            RECT 43.435 3.61 48.115 3.87 ;
            RECT 43.435 7.2 48.57 7.46 ;
            RECT 43.435 10.79 48.57 11.05 ;
            RECT 43.435 20.24 48.57 20.5 ;
            RECT 43.435 23.23 48.115 23.49 ;
            RECT 43.435 26.22 48.115 26.48 ;
            RECT 43.51 11.45 43.72 15.02 ;
            RECT 43.695 15.2 44.045 15.46 ;
            RECT 43.74 15.2 44 16.72 ;
            RECT 44.02 11.45 44.23 15.02 ;
            RECT 44.53 11.45 44.74 15.02 ;
            RECT 44.715 15.2 45.065 15.46 ;
            RECT 44.76 15.2 45.02 16.72 ;
            RECT 45.04 11.45 45.25 15.02 ;
            RECT 45.55 11.45 45.76 15.02 ;
            RECT 45.645 3.61 45.905 3.9 ;
            RECT 45.645 7.2 45.905 7.49 ;
            RECT 45.645 10.79 45.905 11.08 ;
            RECT 45.645 23.23 45.905 23.52 ;
            RECT 45.645 26.22 45.905 26.51 ;
            RECT 45.735 15.2 46.085 15.46 ;
            RECT 45.78 15.2 46.04 16.72 ;
            RECT 46.06 11.45 46.27 15.02 ;
            RECT 46.57 11.45 46.78 15.02 ;
            RECT 46.755 15.2 47.105 15.46 ;
            RECT 46.8 15.2 47.06 16.72 ;
            RECT 47.08 11.45 47.29 15.02 ;
            RECT 47.59 11.45 47.8 15.02 ;
            RECT 47.775 15.2 48.125 15.46 ;
            RECT 47.82 15.2 48.08 17.13 ;
            RECT 48.1 11.45 48.31 15.02 ;
            RECT 48.36 0.68 48.57 3.43 ;
            RECT 48.36 4.27 48.57 7.46 ;
            RECT 48.36 7.86 48.57 11.05 ;
            RECT 48.36 18.13 48.57 20.5 ;
            RECT 48.36 21.12 48.57 23.05 ;
            RECT 48.36 24.11 48.57 26.04 ;
            RECT 48.61 11.45 48.82 15.02 ;
            RECT 48.795 15.2 49.145 15.46 ;
            RECT 48.84 15.2 49.1 17.54 ;
            RECT 48.87 0.68 49.08 3.43 ;
            RECT 48.87 4.27 49.08 7.02 ;
            RECT 48.87 7.86 49.08 10.61 ;
            RECT 48.87 18.13 49.08 20.06 ;
            RECT 48.87 21.12 49.08 23.05 ;
            RECT 48.87 24.11 49.08 26.04 ;
            RECT 49.12 11.45 49.33 15.02 ;
            RECT 49.325 3.61 54.005 3.87 ;
            RECT 49.325 7.2 54.46 7.46 ;
            RECT 49.325 10.79 54.005 11.05 ;
            RECT 49.325 20.24 54.46 20.5 ;
            RECT 49.325 23.23 54.005 23.49 ;
            RECT 49.325 26.22 54.46 26.48 ;
            RECT 49.63 11.45 49.84 15.02 ;
            RECT 49.815 15.2 50.165 15.46 ;
            RECT 49.86 15.2 50.12 17.13 ;
            RECT 50.14 11.45 50.35 15.02 ;
            RECT 51.06 11.45 51.27 15.02 ;
            RECT 51.245 15.2 51.595 15.46 ;
            RECT 51.29 15.2 51.55 17.54 ;
            RECT 51.535 3.61 51.795 3.9 ;
            RECT 51.535 7.2 51.795 7.49 ;
            RECT 51.535 10.79 51.795 11.08 ;
            RECT 51.535 23.23 51.795 23.93 ;
            RECT 51.57 11.45 51.78 15.02 ;
            RECT 52.08 11.45 52.29 15.02 ;
            RECT 52.265 15.2 52.615 15.46 ;
            RECT 52.31 15.2 52.57 17.13 ;
            RECT 52.59 11.45 52.8 15.02 ;
            RECT 53.1 11.45 53.31 15.02 ;
            RECT 53.95 11.45 54.16 15.02 ;
            RECT 54.135 15.2 54.485 15.46 ;
            RECT 54.18 15.2 54.44 17.13 ;
            RECT 54.25 0.68 54.46 3.43 ;
            RECT 54.25 4.27 54.46 7.46 ;
            RECT 54.25 7.86 54.46 10.61 ;
            RECT 54.25 18.13 54.46 20.5 ;
            RECT 54.25 21.12 54.46 23.05 ;
            RECT 54.25 24.11 54.46 26.48 ;
            RECT 54.46 11.45 54.67 15.02 ;
            RECT 54.76 0.68 54.97 3.43 ;
            RECT 54.76 4.27 54.97 7.02 ;
            RECT 54.76 7.86 54.97 10.61 ;
            RECT 54.76 18.13 54.97 20.06 ;
            RECT 54.76 21.12 54.97 23.05 ;
            RECT 54.76 24.11 54.97 26.04 ;
            RECT 54.97 11.45 55.18 15.02 ;
            RECT 55.155 15.2 55.505 15.46 ;
            RECT 55.2 15.2 55.46 17.13 ;
            RECT 55.215 3.61 59.895 3.87 ;
            RECT 55.215 7.2 59.895 7.46 ;
            RECT 55.215 10.79 59.895 11.05 ;
            RECT 55.215 20.24 60.35 20.5 ;
            RECT 55.215 23.23 60.35 23.49 ;
            RECT 55.215 26.22 60.35 26.48 ;
            RECT 55.48 11.45 55.69 15.02 ;
            RECT 55.99 11.45 56.2 15.02 ;
            RECT 56.175 15.2 56.525 15.46 ;
            RECT 56.22 15.2 56.48 17.13 ;
            RECT 56.5 11.45 56.71 15.02 ;
            RECT 57.01 11.45 57.22 15.02 ;
            RECT 57.195 15.2 57.545 15.46 ;
            RECT 57.24 15.2 57.5 17.13 ;
            RECT 57.425 3.61 57.685 3.9 ;
            RECT 57.425 7.2 57.685 7.49 ;
            RECT 57.425 10.79 57.685 11.08 ;
            RECT 57.52 11.45 57.73 15.02 ;
            RECT 58.03 11.45 58.24 15.02 ;
            RECT 58.215 15.2 58.565 15.46 ;
            RECT 58.26 15.2 58.52 17.13 ;
            RECT 58.54 11.45 58.75 15.02 ;
            RECT 59.05 11.45 59.26 15.02 ;
            RECT 59.235 15.2 59.585 15.46 ;
            RECT 59.28 15.2 59.54 17.13 ;
            RECT 59.56 11.45 59.77 15.02 ;
            RECT 60.07 11.45 60.28 15.02 ;
            RECT 60.14 0.68 60.35 3.43 ;
            RECT 60.14 4.27 60.35 7.02 ;
            RECT 60.14 7.86 60.35 10.61 ;
            RECT 60.14 18.13 60.35 20.5 ;
            RECT 60.14 21.12 60.35 23.49 ;
            RECT 60.14 24.11 60.35 26.48 ;
            RECT 60.255 15.2 60.605 15.46 ;
            RECT 60.3 15.2 60.56 17.13 ;
            RECT 60.58 11.45 60.79 15.02 ;
            RECT 60.65 0.68 60.86 3.43 ;
            RECT 60.65 4.27 60.86 7.46 ;
            RECT 60.65 7.2 66.24 7.46 ;
            RECT 60.65 7.86 60.86 10.61 ;
            RECT 60.65 18.13 60.86 20.06 ;
            RECT 60.65 21.12 60.86 23.49 ;
            RECT 60.65 23.23 66.24 23.49 ;
            RECT 60.65 24.11 60.86 26.04 ;
            RECT 61.09 11.45 61.3 15.02 ;
            RECT 61.105 3.61 65.785 3.87 ;
            RECT 61.105 10.79 65.785 11.05 ;
            RECT 61.105 20.24 66.24 20.5 ;
            RECT 61.105 26.22 66.24 26.48 ;
            RECT 61.275 15.2 61.625 15.46 ;
            RECT 61.32 15.2 61.58 17.13 ;
            RECT 61.6 11.45 61.81 15.02 ;
            RECT 62.11 11.45 62.32 15.02 ;
            RECT 62.295 15.2 62.645 15.46 ;
            RECT 62.34 15.2 62.6 17.13 ;
            RECT 62.62 11.45 62.83 15.02 ;
            RECT 63.13 11.45 63.34 15.02 ;
            RECT 63.315 3.61 63.575 3.9 ;
            RECT 63.315 10.79 63.575 11.08 ;
            RECT 63.315 15.2 63.665 15.46 ;
            RECT 63.36 15.2 63.62 17.13 ;
            RECT 63.64 11.45 63.85 15.02 ;
            RECT 64.15 11.45 64.36 15.02 ;
            RECT 64.335 15.2 64.685 15.46 ;
            RECT 64.38 15.2 64.64 17.54 ;
            RECT 64.66 11.45 64.87 15.02 ;
            RECT 65.17 11.45 65.38 15.02 ;
            RECT 65.355 15.2 65.705 15.46 ;
            RECT 65.4 15.2 65.66 17.95 ;
            RECT 65.68 11.45 65.89 15.02 ;
            RECT 66.03 0.68 66.24 3.43 ;
            RECT 66.03 4.27 66.24 7.46 ;
            RECT 66.03 7.86 66.24 10.61 ;
            RECT 66.03 18.13 66.24 20.5 ;
            RECT 66.03 21.12 66.24 23.49 ;
            RECT 66.03 24.11 66.24 26.48 ;
            RECT 66.19 11.45 66.4 15.02 ;
            RECT 66.375 15.2 66.725 15.46 ;
            RECT 66.42 15.2 66.68 17.54 ;
            RECT 66.54 0.68 66.75 3.43 ;
            RECT 66.54 4.27 66.75 7.02 ;
            RECT 66.54 7.86 66.75 10.61 ;
            RECT 66.54 18.13 66.75 20.06 ;
            RECT 66.54 21.12 66.75 23.05 ;
            RECT 66.54 24.11 66.75 26.04 ;
            RECT 66.7 11.45 66.91 15.02 ;
            RECT 66.995 3.61 72.13 3.87 ;
            RECT 66.995 7.2 72.13 7.46 ;
            RECT 66.995 10.79 71.675 11.05 ;
            RECT 66.995 20.24 71.675 20.5 ;
            RECT 66.995 23.23 71.675 23.49 ;
            RECT 66.995 26.22 72.13 26.48 ;
            RECT 67.62 11.45 67.83 15.02 ;
            RECT 67.805 15.2 68.155 15.46 ;
            RECT 67.85 15.2 68.11 17.95 ;
            RECT 68.13 11.45 68.34 15.02 ;
            RECT 68.64 11.45 68.85 15.02 ;
            RECT 68.825 15.2 69.175 15.46 ;
            RECT 68.87 15.2 69.13 17.54 ;
            RECT 69.15 11.45 69.36 15.02 ;
            RECT 69.205 3.61 69.465 3.9 ;
            RECT 69.205 7.2 69.465 7.49 ;
            RECT 69.205 10.79 69.465 11.08 ;
            RECT 69.205 20.24 69.465 20.53 ;
            RECT 69.205 23.23 69.465 23.52 ;
            RECT 69.66 11.45 69.87 15.02 ;
            RECT 70.51 11.45 70.72 15.02 ;
            RECT 70.695 15.2 71.045 15.46 ;
            RECT 70.74 15.2 71 17.54 ;
            RECT 71.02 11.45 71.23 15.02 ;
            RECT 71.53 11.45 71.74 15.02 ;
            RECT 71.715 15.2 72.065 15.46 ;
            RECT 71.76 15.2 72.02 17.54 ;
            RECT 71.92 0.68 72.13 3.87 ;
            RECT 71.92 4.27 72.13 7.46 ;
            RECT 71.92 7.86 72.13 10.61 ;
            RECT 71.92 18.13 72.13 20.06 ;
            RECT 71.92 21.12 72.13 23.05 ;
            RECT 71.92 24.11 72.13 26.48 ;
            RECT 72.04 11.45 72.25 15.02 ;
            RECT 72.43 0.68 72.64 3.43 ;
            RECT 72.43 4.27 72.64 7.02 ;
            RECT 72.43 7.86 72.64 10.61 ;
            RECT 72.43 18.13 72.64 20.06 ;
            RECT 72.43 21.12 72.64 23.05 ;
            RECT 72.43 24.11 72.64 26.04 ;
            RECT 72.55 11.45 72.76 15.02 ;
            RECT 72.735 15.2 73.085 15.46 ;
            RECT 72.78 15.2 73.04 17.54 ;
            RECT 72.885 3.61 78.02 3.87 ;
            RECT 72.885 7.2 78.02 7.46 ;
            RECT 72.885 10.79 77.565 11.05 ;
            RECT 72.885 20.24 77.565 20.5 ;
            RECT 72.885 23.23 77.565 23.49 ;
            RECT 72.885 26.22 78.02 26.48 ;
            RECT 73.06 11.45 73.27 15.02 ;
            RECT 73.57 11.45 73.78 15.02 ;
            RECT 73.755 15.2 74.105 15.46 ;
            RECT 73.8 15.2 74.06 17.54 ;
            RECT 74.08 11.45 74.29 15.02 ;
            RECT 74.59 11.45 74.8 15.02 ;
            RECT 74.775 15.2 75.125 15.46 ;
            RECT 74.82 15.2 75.08 17.54 ;
            RECT 75.095 3.61 75.355 3.9 ;
            RECT 75.095 7.2 75.355 7.49 ;
            RECT 75.095 10.79 75.355 11.08 ;
            RECT 75.095 20.24 75.355 20.53 ;
            RECT 75.095 23.23 75.355 23.93 ;
            RECT 75.1 11.45 75.31 15.02 ;
            RECT 75.61 11.45 75.82 15.02 ;
            RECT 75.795 15.2 76.145 15.46 ;
            RECT 75.84 15.2 76.1 17.54 ;
            RECT 76.12 11.45 76.33 15.02 ;
            RECT 76.63 11.45 76.84 15.02 ;
            RECT 76.815 15.2 77.165 15.46 ;
            RECT 76.86 15.2 77.12 17.54 ;
            RECT 77.14 11.45 77.35 15.02 ;
            RECT 77.65 11.45 77.86 15.02 ;
            RECT 77.81 0.68 78.02 3.87 ;
            RECT 77.81 4.27 78.02 7.46 ;
            RECT 77.81 7.86 78.02 10.61 ;
            RECT 77.81 18.13 78.02 20.06 ;
            RECT 77.81 21.12 78.02 23.05 ;
            RECT 77.81 24.11 78.02 26.48 ;
            RECT 77.835 15.2 78.185 15.46 ;
            RECT 77.88 15.2 78.14 17.54 ;
            RECT 78.16 11.45 78.37 15.02 ;
            RECT 78.32 0.68 78.53 3.43 ;
            RECT 78.32 4.27 78.53 7.02 ;
            RECT 78.32 7.86 78.53 10.61 ;
            RECT 78.32 18.13 78.53 20.06 ;
            RECT 78.32 21.12 78.53 23.05 ;
            RECT 78.32 24.11 78.53 26.04 ;
            RECT 78.67 11.45 78.88 15.02 ;
            RECT 78.775 3.61 83.91 3.87 ;
            RECT 78.775 7.2 83.455 7.46 ;
            RECT 78.775 10.79 83.455 11.05 ;
            RECT 78.775 20.24 83.455 20.5 ;
            RECT 78.775 23.23 83.91 23.49 ;
            RECT 78.775 26.22 83.91 26.48 ;
            RECT 78.855 15.2 79.205 15.46 ;
            RECT 78.9 15.2 79.16 17.54 ;
            RECT 79.18 11.45 79.39 15.02 ;
            RECT 79.69 11.45 79.9 15.02 ;
            RECT 79.875 15.2 80.225 15.46 ;
            RECT 79.92 15.2 80.18 17.54 ;
            RECT 80.2 11.45 80.41 15.02 ;
            RECT 80.71 11.45 80.92 15.02 ;
            RECT 80.895 15.2 81.245 15.46 ;
            RECT 80.94 15.2 81.2 17.54 ;
            RECT 80.985 3.61 81.245 3.9 ;
            RECT 80.985 7.2 81.245 7.49 ;
            RECT 80.985 10.79 81.245 11.08 ;
            RECT 80.985 20.24 81.245 20.53 ;
            RECT 81.22 11.45 81.43 15.02 ;
            RECT 81.73 11.45 81.94 15.02 ;
            RECT 81.915 15.2 82.265 15.46 ;
            RECT 81.96 15.2 82.22 17.54 ;
            RECT 82.24 11.45 82.45 15.02 ;
            RECT 82.75 11.45 82.96 15.02 ;
            RECT 82.935 15.2 83.285 15.46 ;
            RECT 82.98 15.2 83.24 17.54 ;
            RECT 83.26 11.45 83.47 15.02 ;
            RECT 83.7 0.68 83.91 3.87 ;
            RECT 83.7 4.27 83.91 7.02 ;
            RECT 83.7 7.86 83.91 10.61 ;
            RECT 83.7 18.13 83.91 20.06 ;
            RECT 83.7 21.12 83.91 23.49 ;
            RECT 83.7 24.11 83.91 26.48 ;
            RECT 83.77 11.45 83.98 15.02 ;
            RECT 83.955 15.2 84.305 15.46 ;
            RECT 84 15.2 84.26 17.54 ;
            RECT 84.21 0.68 84.42 3.43 ;
            RECT 84.21 4.27 84.42 7.02 ;
            RECT 84.21 7.86 84.42 10.61 ;
            RECT 84.21 18.13 84.42 20.06 ;
            RECT 84.21 21.12 84.42 23.05 ;
            RECT 84.21 24.11 84.42 26.04 ;
            RECT 84.28 11.45 84.49 15.02 ;
            RECT 84.665 3.61 89.8 3.87 ;
            RECT 84.665 7.2 89.345 7.46 ;
            RECT 84.665 10.79 89.345 11.05 ;
            RECT 84.665 20.24 89.345 20.5 ;
            RECT 84.665 23.23 89.8 23.49 ;
            RECT 84.665 26.22 89.8 26.48 ;
            RECT 84.79 11.45 85 15.02 ;
            RECT 84.975 15.2 85.325 15.46 ;
            RECT 85.02 15.2 85.28 17.54 ;
            RECT 85.3 11.45 85.51 15.02 ;
            RECT 85.81 11.45 86.02 15.02 ;
            RECT 85.995 15.2 86.345 15.46 ;
            RECT 86.04 15.2 86.3 17.54 ;
            RECT 86.32 11.45 86.53 15.02 ;
            RECT 86.83 11.45 87.04 15.02 ;
            RECT 86.875 3.61 87.135 3.9 ;
            RECT 86.875 7.2 87.135 7.49 ;
            RECT 86.875 10.79 87.135 11.08 ;
            RECT 86.875 20.24 87.135 20.53 ;
            RECT 87.015 15.2 87.365 15.46 ;
            RECT 87.06 15.2 87.32 17.54 ;
            RECT 87.34 11.45 87.55 15.02 ;
            RECT 87.85 11.45 88.06 15.02 ;
            RECT 88.035 15.2 88.385 15.46 ;
            RECT 88.08 15.2 88.34 17.54 ;
            RECT 88.36 11.45 88.57 15.02 ;
            RECT 88.87 11.45 89.08 15.02 ;
            RECT 89.055 15.2 89.405 15.46 ;
            RECT 89.1 15.2 89.36 17.54 ;
            RECT 89.38 11.45 89.59 15.02 ;
            RECT 89.59 0.68 89.8 3.87 ;
            RECT 89.59 4.27 89.8 7.02 ;
            RECT 89.59 7.86 89.8 10.61 ;
            RECT 89.59 18.13 89.8 20.06 ;
            RECT 89.59 21.12 89.8 23.49 ;
            RECT 89.59 24.11 89.8 26.48 ;
            RECT 89.89 11.45 90.1 15.02 ;
            RECT 90.075 15.2 90.425 15.46 ;
            RECT 90.1 0.68 90.31 3.43 ;
            RECT 90.1 4.27 90.31 7.02 ;
            RECT 90.1 7.86 90.31 10.61 ;
            RECT 90.1 18.13 90.31 20.06 ;
            RECT 90.1 21.12 90.31 23.05 ;
            RECT 90.1 24.11 90.31 26.04 ;
            RECT 90.12 15.2 90.38 17.54 ;
            RECT 90.4 11.45 90.61 15.02 ;
            RECT 90.555 3.61 95.69 3.87 ;
            RECT 90.555 7.2 95.235 7.46 ;
            RECT 90.555 10.79 95.235 11.05 ;
            RECT 90.555 20.24 95.235 20.5 ;
            RECT 90.555 23.23 95.69 23.49 ;
            RECT 90.555 26.22 95.69 26.48 ;
            RECT 92.765 3.61 93.025 3.9 ;
            RECT 92.765 7.2 93.025 7.49 ;
            RECT 92.765 10.79 93.025 11.08 ;
            RECT 92.765 20.24 93.025 20.53 ;
            RECT 95.48 0.68 95.69 3.87 ;
            RECT 95.48 4.27 95.69 7.02 ;
            RECT 95.48 7.86 95.69 10.61 ;
            RECT 95.48 18.13 95.69 20.06 ;
            RECT 95.48 21.12 95.69 23.49 ;
            RECT 95.48 24.11 95.69 26.48 ;
            RECT 95.99 0.68 96.2 3.43 ;
            RECT 95.99 4.27 96.2 7.02 ;
            RECT 95.99 7.86 96.2 10.61 ;
            RECT 95.99 18.13 96.2 20.06 ;
            RECT 95.99 21.12 96.2 23.05 ;
            RECT 95.99 24.11 96.2 26.04 ;
            RECT 96.445 3.61 101.125 3.87 ;
            RECT 96.445 7.2 101.125 7.46 ;
            RECT 96.445 10.79 101.125 11.05 ;
            RECT 96.445 20.24 101.58 20.5 ;
            RECT 96.445 23.23 101.58 23.49 ;
            RECT 96.445 26.22 101.58 26.48 ;
            RECT 98.655 3.61 98.915 3.9 ;
            RECT 98.655 7.2 98.915 7.49 ;
            RECT 98.655 10.79 98.915 11.08 ;
            RECT 101.37 0.68 101.58 3.43 ;
            RECT 101.37 4.27 101.58 7.02 ;
            RECT 101.37 7.86 101.58 10.61 ;
            RECT 101.37 18.13 101.58 20.5 ;
            RECT 101.37 21.12 101.58 23.49 ;
            RECT 101.37 24.11 101.58 26.48 ;
            RECT 101.88 0.68 102.09 3.43 ;
            RECT 101.88 4.27 102.09 7.02 ;
            RECT 101.88 7.86 102.09 10.61 ;
            RECT 101.88 18.13 102.09 20.06 ;
            RECT 101.88 21.12 102.09 23.05 ;
            RECT 101.88 24.11 102.09 26.04 ;
            RECT 102.335 3.61 107.015 3.87 ;
            RECT 102.335 7.2 107.015 7.46 ;
            RECT 102.335 10.79 107.015 11.05 ;
            RECT 102.335 20.24 107.47 20.5 ;
            RECT 102.335 23.23 107.47 23.49 ;
            RECT 102.335 26.22 107.47 26.48 ;
            RECT 104.545 3.61 104.805 3.9 ;
            RECT 104.545 7.2 104.805 7.49 ;
            RECT 104.545 10.79 104.805 11.08 ;
            RECT 107.26 0.68 107.47 3.43 ;
            RECT 107.26 4.27 107.47 7.02 ;
            RECT 107.26 7.86 107.47 10.61 ;
            RECT 107.26 18.13 107.47 20.5 ;
            RECT 107.26 21.12 107.47 23.49 ;
            RECT 107.26 24.11 107.47 26.48 ;
            RECT 107.77 0.68 107.98 3.87 ;
            RECT 107.77 3.61 113.36 3.87 ;
            RECT 107.77 4.27 107.98 7.46 ;
            RECT 107.77 7.2 113.36 7.46 ;
            RECT 107.77 7.86 107.98 11.05 ;
            RECT 107.77 10.79 113.36 11.05 ;
            RECT 107.77 18.13 107.98 20.5 ;
            RECT 107.77 20.24 113.36 20.5 ;
            RECT 107.77 21.12 107.98 23.49 ;
            RECT 107.77 23.23 113.36 23.49 ;
            RECT 107.77 24.11 107.98 26.48 ;
            RECT 107.77 26.22 113.36 26.48 ;
            RECT 113.15 0.68 113.36 3.87 ;
            RECT 113.15 4.27 113.36 7.46 ;
            RECT 113.15 7.86 113.36 11.05 ;
            RECT 113.15 18.13 113.36 20.5 ;
            RECT 113.15 21.12 113.36 23.49 ;
            RECT 113.15 24.11 113.36 26.48 ;
            RECT 116.305 0.03 116.605 27.44 ;
        LAYER Metal2 ;
            RECT 0.035 11.495 65.42 11.695 ;
            RECT 0.035 18.175 108.02 18.375 ;
            RECT 0.035 21.165 108.02 21.365 ;
            RECT 0.035 24.155 108.02 24.355 ;
            RECT 0.33 0 0.53 8.925 ;
            RECT 0.33 8.725 116.6 8.925 ;
            RECT 0.74 0 0.94 8.515 ;
            RECT 0.74 1.135 107.51 1.335 ;
            RECT 0.74 4.725 107.51 4.925 ;
            RECT 0.74 8.315 107.51 8.515 ;
            RECT 1.15 0 1.35 0.925 ;
            RECT 1.15 0.725 116.6 0.925 ;
            RECT 1.15 1.545 1.35 4.515 ;
            RECT 1.15 1.545 116.6 1.745 ;
            RECT 1.15 4.315 116.6 4.515 ;
            RECT 1.15 5.135 1.35 8.105 ;
            RECT 1.15 5.135 116.6 5.335 ;
            RECT 1.15 7.905 116.6 8.105 ;
            RECT 1.965 15.245 116.635 15.445 ;
            RECT 2.22 11.905 7 12.105 ;
            RECT 2.9 15.655 5.725 15.855 ;
            RECT 3.24 12.315 5.98 12.515 ;
            RECT 3.75 12.725 67.87 12.925 ;
            RECT 5.36 23.275 69.48 23.475 ;
            RECT 6.2 12.315 116.635 12.515 ;
            RECT 7.6 1.955 114.71 2.155 ;
            RECT 7.6 5.545 114.3 5.745 ;
            RECT 7.6 9.135 114.3 9.335 ;
            RECT 8.07 11.905 115.53 12.105 ;
            RECT 8.58 13.135 9.89 13.335 ;
            RECT 9.46 21.575 72.17 21.775 ;
            RECT 10.29 3.655 115.12 3.855 ;
            RECT 10.29 7.245 115.12 7.445 ;
            RECT 10.29 10.835 115.12 11.035 ;
            RECT 10.365 15.655 116.635 15.855 ;
            RECT 10.62 13.135 15.4 13.335 ;
            RECT 11.1 16.065 14.125 16.265 ;
            RECT 11.64 13.545 14.38 13.745 ;
            RECT 12.98 18.585 66.28 18.785 ;
            RECT 12.98 21.985 107.51 22.185 ;
            RECT 12.98 24.565 49.52 24.765 ;
            RECT 13.97 23.685 75.37 23.885 ;
            RECT 16.47 13.135 115.94 13.335 ;
            RECT 16.98 13.545 19.31 13.745 ;
            RECT 18.89 22.395 78.06 22.595 ;
            RECT 19.38 9.545 113.89 9.745 ;
            RECT 19.785 16.065 116.635 16.265 ;
            RECT 20.04 13.545 24.82 13.745 ;
            RECT 20.53 16.475 23.545 16.675 ;
            RECT 21.06 13.955 23.8 14.155 ;
            RECT 22.07 26.265 45.92 26.465 ;
            RECT 23.4 20.285 93.04 20.485 ;
            RECT 24.76 24.975 48.61 25.175 ;
            RECT 25.27 5.955 116.35 6.155 ;
            RECT 25.89 13.545 113.89 13.745 ;
            RECT 26.4 13.955 35.87 14.155 ;
            RECT 30.65 22.805 89.84 23.005 ;
            RECT 35.29 18.995 95.73 19.195 ;
            RECT 36.345 16.475 116.635 16.675 ;
            RECT 36.6 13.955 41.38 14.155 ;
            RECT 37.05 6.365 115.94 6.565 ;
            RECT 37.34 16.885 40.105 17.085 ;
            RECT 37.62 14.365 47.33 14.565 ;
            RECT 42.45 13.955 116.35 14.155 ;
            RECT 42.94 6.775 115.53 6.975 ;
            RECT 47.805 16.885 116.635 17.085 ;
            RECT 48.06 14.365 52.84 14.565 ;
            RECT 48.82 17.295 51.565 17.495 ;
            RECT 48.83 9.955 114.71 10.155 ;
            RECT 49.08 14.775 63.89 14.975 ;
            RECT 49.23 19.405 107.51 19.605 ;
            RECT 53.91 14.365 114.3 14.565 ;
            RECT 54.21 24.565 107.51 24.765 ;
            RECT 64.365 17.295 116.635 17.495 ;
            RECT 64.62 14.775 69.4 14.975 ;
            RECT 65.22 17.705 68.125 17.905 ;
            RECT 65.63 11.495 90.65 11.695 ;
            RECT 66.5 2.365 113.89 2.565 ;
            RECT 70.47 12.725 114.71 12.925 ;
            RECT 95.95 2.775 114.3 2.975 ;
        LAYER Metal3 ;
            RECT 0.33 0 1.35 8.925 ;
            RECT 0.33 0.725 107.51 1.745 ;
            RECT 0.33 4.315 107.51 5.335 ;
            RECT 0.33 7.905 107.51 8.925 ;
            RECT 2.945 11.86 3.145 15.9 ;
            RECT 5.405 12.27 5.605 23.52 ;
            RECT 9.505 13.09 9.705 21.82 ;
            RECT 11.145 13.09 11.345 16.31 ;
            RECT 14.015 13.5 14.215 23.93 ;
            RECT 18.935 13.5 19.135 22.64 ;
            RECT 20.575 13.5 20.775 16.72 ;
            RECT 23.445 13.91 23.645 26.51 ;
            RECT 35.335 13.91 35.535 25.22 ;
            RECT 37.385 13.91 37.585 17.13 ;
            RECT 37.795 14.32 37.995 23.05 ;
            RECT 48.865 14.32 49.065 17.54 ;
            RECT 49.275 14.73 49.475 24.81 ;
            RECT 65.265 14.73 65.465 17.95 ;
            RECT 65.675 11.45 65.875 24.81 ;
            RECT 113.645 2.32 113.845 13.79 ;
            RECT 114.055 2.73 114.255 14.61 ;
            RECT 114.465 1.91 114.665 12.97 ;
            RECT 114.875 0 115.075 11.08 ;
            RECT 115.285 6.73 115.485 12.15 ;
            RECT 115.695 6.32 115.895 13.38 ;
            RECT 116.105 5.91 116.305 14.2 ;
    END
END pcma
END LIBRARY

