VERSION 5.8 ;
MACRO pcma
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 245.125 BY 32.64 ;
    PIN INJCT
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 243.365 0 243.565 0.33 ;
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
                RECT 244.795 18.365 245.125 18.565 ;
        END
    END SEL1
    PIN SEL2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 244.795 18.775 245.125 18.975 ;
        END
    END SEL2
    PIN SEL3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 244.795 19.185 245.125 19.385 ;
        END
    END SEL3
    PIN SEL4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 244.795 19.595 245.125 19.795 ;
        END
    END SEL4
    PIN SEL5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 244.795 20.005 245.125 20.205 ;
        END
    END SEL5
    PIN SEL6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 244.795 20.825 245.125 21.025 ;
        END
    END SEL6
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 244.795 14.205 245.125 14.405 ;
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
            RECT 0.03 0.03 0.33 32.61 ;
            RECT 0.03 0.03 245.095 0.33 ;
            RECT 0.03 32.31 245.095 32.61 ;
            RECT 1.75 0.68 1.96 3.87 ;
            RECT 1.75 3.61 12.34 3.87 ;
            RECT 1.75 4.9 1.96 8.09 ;
            RECT 1.75 7.83 12.34 8.09 ;
            RECT 1.75 9.12 1.96 12.31 ;
            RECT 1.75 12.05 12.34 12.31 ;
            RECT 1.75 13.34 1.96 18.14 ;
            RECT 1.75 22.07 1.96 24.44 ;
            RECT 1.75 24.18 12.34 24.44 ;
            RECT 1.75 25.47 1.96 27.84 ;
            RECT 1.75 27.58 12.34 27.84 ;
            RECT 1.75 28.87 1.96 31.24 ;
            RECT 1.75 30.98 12.34 31.24 ;
            RECT 1.935 18.32 2.285 18.58 ;
            RECT 1.98 18.32 2.24 18.61 ;
            RECT 2.26 13.34 2.47 18.14 ;
            RECT 2.77 13.34 2.98 18.14 ;
            RECT 2.955 18.32 3.305 18.58 ;
            RECT 3 18.32 3.26 19.02 ;
            RECT 3.28 13.34 3.49 18.14 ;
            RECT 3.79 13.34 4 18.14 ;
            RECT 3.975 18.32 4.325 18.58 ;
            RECT 4.02 18.32 4.28 18.61 ;
            RECT 4.3 13.34 4.51 18.14 ;
            RECT 5.22 13.34 5.43 18.14 ;
            RECT 5.405 18.32 5.755 18.58 ;
            RECT 5.45 18.32 5.71 19.02 ;
            RECT 5.73 13.34 5.94 18.14 ;
            RECT 6.24 13.34 6.45 18.14 ;
            RECT 6.425 18.32 6.775 18.58 ;
            RECT 6.47 18.32 6.73 18.61 ;
            RECT 6.75 13.34 6.96 18.14 ;
            RECT 7.26 13.34 7.47 18.14 ;
            RECT 8.11 13.34 8.32 18.14 ;
            RECT 8.295 18.32 8.645 18.58 ;
            RECT 8.34 18.32 8.6 18.61 ;
            RECT 8.62 13.34 8.83 18.14 ;
            RECT 9.13 13.34 9.34 18.14 ;
            RECT 9.315 18.32 9.665 18.58 ;
            RECT 9.36 18.32 9.62 19.02 ;
            RECT 9.64 13.34 9.85 18.14 ;
            RECT 10.15 13.34 10.36 18.14 ;
            RECT 10.335 18.32 10.685 18.58 ;
            RECT 10.38 18.32 10.64 19.43 ;
            RECT 10.66 13.34 10.87 18.14 ;
            RECT 11.17 13.34 11.38 18.14 ;
            RECT 11.355 18.32 11.705 18.58 ;
            RECT 11.4 18.32 11.66 19.02 ;
            RECT 11.68 13.34 11.89 18.14 ;
            RECT 12.13 0.68 12.34 3.87 ;
            RECT 12.13 4.9 12.34 8.09 ;
            RECT 12.13 9.12 12.34 12.31 ;
            RECT 12.13 22.07 12.34 24.44 ;
            RECT 12.13 25.47 12.34 27.84 ;
            RECT 12.13 28.87 12.34 31.24 ;
            RECT 12.6 13.34 12.81 18.14 ;
            RECT 12.64 0.68 12.85 3.43 ;
            RECT 12.64 4.9 12.85 7.65 ;
            RECT 12.64 9.12 12.85 11.87 ;
            RECT 12.64 22.07 12.85 24 ;
            RECT 12.64 25.47 12.85 27.4 ;
            RECT 12.64 28.87 12.85 30.8 ;
            RECT 12.785 18.32 13.135 18.58 ;
            RECT 12.83 18.32 13.09 19.43 ;
            RECT 13.045 3.61 22.825 3.87 ;
            RECT 13.045 7.83 22.825 8.09 ;
            RECT 13.045 12.05 22.825 12.31 ;
            RECT 13.045 24.18 23.23 24.44 ;
            RECT 13.045 27.58 23.23 27.84 ;
            RECT 13.045 30.98 23.23 31.24 ;
            RECT 13.11 13.34 13.32 18.14 ;
            RECT 13.62 13.34 13.83 18.14 ;
            RECT 13.805 18.32 14.155 18.58 ;
            RECT 13.85 18.32 14.11 19.02 ;
            RECT 14.13 13.34 14.34 18.14 ;
            RECT 14.64 13.34 14.85 18.14 ;
            RECT 15.49 13.34 15.7 18.14 ;
            RECT 15.675 18.32 16.025 18.58 ;
            RECT 15.72 18.32 15.98 19.02 ;
            RECT 16 13.34 16.21 18.14 ;
            RECT 16.51 13.34 16.72 18.14 ;
            RECT 16.695 18.32 17.045 18.58 ;
            RECT 16.74 18.32 17 19.43 ;
            RECT 17.02 13.34 17.23 18.14 ;
            RECT 17.53 13.34 17.74 18.14 ;
            RECT 17.715 18.32 18.065 18.58 ;
            RECT 17.76 18.32 18.02 19.84 ;
            RECT 17.805 3.61 18.065 3.9 ;
            RECT 17.805 7.83 18.065 8.12 ;
            RECT 17.805 12.05 18.065 12.34 ;
            RECT 18.04 13.34 18.25 18.14 ;
            RECT 18.55 13.34 18.76 18.14 ;
            RECT 18.735 18.32 19.085 18.58 ;
            RECT 18.78 18.32 19.04 19.43 ;
            RECT 19.06 13.34 19.27 18.14 ;
            RECT 19.98 13.34 20.19 18.14 ;
            RECT 20.165 18.32 20.515 18.58 ;
            RECT 20.21 18.32 20.47 19.84 ;
            RECT 20.49 13.34 20.7 18.14 ;
            RECT 21 13.34 21.21 18.14 ;
            RECT 21.185 18.32 21.535 18.58 ;
            RECT 21.23 18.32 21.49 19.43 ;
            RECT 21.51 13.34 21.72 18.14 ;
            RECT 22.02 13.34 22.23 18.14 ;
            RECT 22.87 13.34 23.08 18.14 ;
            RECT 23.02 0.68 23.23 3.43 ;
            RECT 23.02 4.9 23.23 7.65 ;
            RECT 23.02 9.12 23.23 11.87 ;
            RECT 23.02 22.07 23.23 24.44 ;
            RECT 23.02 25.47 23.23 27.84 ;
            RECT 23.02 28.87 23.23 31.24 ;
            RECT 23.055 18.32 23.405 18.58 ;
            RECT 23.1 18.32 23.36 19.43 ;
            RECT 23.38 13.34 23.59 18.14 ;
            RECT 23.53 0.68 23.74 3.43 ;
            RECT 23.53 4.9 23.74 7.65 ;
            RECT 23.53 9.12 23.74 11.87 ;
            RECT 23.53 22.07 23.74 24 ;
            RECT 23.53 25.47 23.74 27.4 ;
            RECT 23.53 28.87 23.74 30.8 ;
            RECT 23.89 13.34 24.1 18.14 ;
            RECT 23.935 3.61 33.715 3.87 ;
            RECT 23.935 7.83 33.715 8.09 ;
            RECT 23.935 12.05 33.715 12.31 ;
            RECT 23.935 24.18 34.12 24.44 ;
            RECT 23.935 27.58 34.12 27.84 ;
            RECT 23.935 30.98 34.12 31.24 ;
            RECT 24.075 18.32 24.425 18.58 ;
            RECT 24.12 18.32 24.38 19.84 ;
            RECT 24.4 13.34 24.61 18.14 ;
            RECT 24.91 13.34 25.12 18.14 ;
            RECT 25.095 18.32 25.445 18.58 ;
            RECT 25.14 18.32 25.4 20.25 ;
            RECT 25.42 13.34 25.63 18.14 ;
            RECT 25.93 13.34 26.14 18.14 ;
            RECT 26.115 18.32 26.465 18.58 ;
            RECT 26.16 18.32 26.42 19.84 ;
            RECT 26.44 13.34 26.65 18.14 ;
            RECT 27.36 13.34 27.57 18.14 ;
            RECT 27.545 18.32 27.895 18.58 ;
            RECT 27.59 18.32 27.85 20.25 ;
            RECT 27.87 13.34 28.08 18.14 ;
            RECT 28.38 13.34 28.59 18.14 ;
            RECT 28.565 18.32 28.915 18.58 ;
            RECT 28.61 18.32 28.87 19.84 ;
            RECT 28.695 3.61 28.955 3.9 ;
            RECT 28.695 7.83 28.955 8.12 ;
            RECT 28.695 12.05 28.955 12.34 ;
            RECT 28.89 13.34 29.1 18.14 ;
            RECT 29.4 13.34 29.61 18.14 ;
            RECT 30.25 13.34 30.46 18.14 ;
            RECT 30.435 18.32 30.785 18.58 ;
            RECT 30.48 18.32 30.74 19.84 ;
            RECT 30.76 13.34 30.97 18.14 ;
            RECT 31.27 13.34 31.48 18.14 ;
            RECT 31.455 18.32 31.805 18.58 ;
            RECT 31.5 18.32 31.76 20.25 ;
            RECT 31.78 13.34 31.99 18.14 ;
            RECT 32.7 13.34 32.91 18.14 ;
            RECT 32.885 18.32 33.235 18.58 ;
            RECT 32.93 18.32 33.19 20.25 ;
            RECT 33.21 13.34 33.42 18.14 ;
            RECT 33.72 13.34 33.93 18.14 ;
            RECT 33.91 0.68 34.12 3.43 ;
            RECT 33.91 4.9 34.12 7.65 ;
            RECT 33.91 9.12 34.12 11.87 ;
            RECT 33.91 22.07 34.12 24.44 ;
            RECT 33.91 25.47 34.12 27.84 ;
            RECT 33.91 28.87 34.12 31.24 ;
            RECT 34.175 18.32 38.855 18.58 ;
            RECT 34.42 0.68 34.63 3.43 ;
            RECT 34.42 4.9 34.63 7.65 ;
            RECT 34.42 9.12 34.63 11.87 ;
            RECT 34.42 22.07 34.63 24 ;
            RECT 34.42 25.47 34.63 27.4 ;
            RECT 34.42 28.87 34.63 30.8 ;
            RECT 34.825 3.61 44.605 3.87 ;
            RECT 34.825 7.83 44.605 8.09 ;
            RECT 34.825 12.05 44.605 12.31 ;
            RECT 34.825 24.18 45.01 24.44 ;
            RECT 34.825 27.58 44.605 27.84 ;
            RECT 34.825 30.98 45.01 31.24 ;
            RECT 36.385 18.32 36.645 19.84 ;
            RECT 39.1 13.34 39.31 18.14 ;
            RECT 39.585 3.61 39.845 3.9 ;
            RECT 39.585 7.83 39.845 8.53 ;
            RECT 39.585 12.05 39.845 12.34 ;
            RECT 39.585 27.58 39.845 28.28 ;
            RECT 39.61 13.34 39.82 18.14 ;
            RECT 40.46 13.34 40.67 18.14 ;
            RECT 40.645 18.32 40.995 18.58 ;
            RECT 40.69 18.32 40.95 19.84 ;
            RECT 40.97 13.34 41.18 18.14 ;
            RECT 41.48 13.34 41.69 18.14 ;
            RECT 41.665 18.32 42.015 18.58 ;
            RECT 41.71 18.32 41.97 19.84 ;
            RECT 41.99 13.34 42.2 18.14 ;
            RECT 42.5 13.34 42.71 18.14 ;
            RECT 42.685 18.32 43.035 18.58 ;
            RECT 42.73 18.32 42.99 19.84 ;
            RECT 43.01 13.34 43.22 18.14 ;
            RECT 43.52 13.34 43.73 18.14 ;
            RECT 43.705 18.32 44.055 18.58 ;
            RECT 43.75 18.32 44.01 19.84 ;
            RECT 44.03 13.34 44.24 18.14 ;
            RECT 44.54 13.34 44.75 18.14 ;
            RECT 44.725 18.32 45.075 18.58 ;
            RECT 44.77 18.32 45.03 19.84 ;
            RECT 44.8 0.68 45.01 3.43 ;
            RECT 44.8 4.9 45.01 7.65 ;
            RECT 44.8 9.12 45.01 11.87 ;
            RECT 44.8 22.07 45.01 24.44 ;
            RECT 44.8 25.47 45.01 27.4 ;
            RECT 44.8 28.87 45.01 31.24 ;
            RECT 45.05 13.34 45.26 18.14 ;
            RECT 45.31 0.68 45.52 3.43 ;
            RECT 45.31 4.9 45.52 7.65 ;
            RECT 45.31 9.12 45.52 11.87 ;
            RECT 45.31 22.07 45.52 24 ;
            RECT 45.31 25.47 45.52 27.4 ;
            RECT 45.31 28.87 45.52 30.8 ;
            RECT 45.56 13.34 45.77 18.14 ;
            RECT 45.715 3.61 55.495 3.87 ;
            RECT 45.715 7.83 55.495 8.09 ;
            RECT 45.715 12.05 55.495 12.31 ;
            RECT 45.715 24.18 55.9 24.44 ;
            RECT 45.715 27.58 55.495 27.84 ;
            RECT 45.715 30.98 55.9 31.24 ;
            RECT 45.745 18.32 46.095 18.58 ;
            RECT 45.79 18.32 46.05 20.25 ;
            RECT 46.07 13.34 46.28 18.14 ;
            RECT 46.58 13.34 46.79 18.14 ;
            RECT 46.765 18.32 47.115 18.58 ;
            RECT 46.81 18.32 47.07 20.66 ;
            RECT 47.09 13.34 47.3 18.14 ;
            RECT 47.6 13.34 47.81 18.14 ;
            RECT 47.785 18.32 48.135 18.58 ;
            RECT 47.83 18.32 48.09 20.25 ;
            RECT 48.11 13.34 48.32 18.14 ;
            RECT 49.03 13.34 49.24 18.14 ;
            RECT 49.215 18.32 49.565 18.58 ;
            RECT 49.26 18.32 49.52 20.66 ;
            RECT 49.54 13.34 49.75 18.14 ;
            RECT 50.05 13.34 50.26 18.14 ;
            RECT 50.235 18.32 50.585 18.58 ;
            RECT 50.28 18.32 50.54 20.25 ;
            RECT 50.475 3.61 50.735 3.9 ;
            RECT 50.475 7.83 50.735 8.53 ;
            RECT 50.475 12.05 50.735 12.75 ;
            RECT 50.475 27.58 50.735 27.87 ;
            RECT 50.56 13.34 50.77 18.14 ;
            RECT 51.07 13.34 51.28 18.14 ;
            RECT 51.92 13.34 52.13 18.14 ;
            RECT 52.105 18.32 52.455 18.58 ;
            RECT 52.15 18.32 52.41 20.25 ;
            RECT 52.43 13.34 52.64 18.14 ;
            RECT 52.94 13.34 53.15 18.14 ;
            RECT 53.125 18.32 53.475 18.58 ;
            RECT 53.17 18.32 53.43 20.66 ;
            RECT 53.45 13.34 53.66 18.14 ;
            RECT 54.37 13.34 54.58 18.14 ;
            RECT 54.555 18.32 54.905 18.58 ;
            RECT 54.6 18.32 54.86 20.66 ;
            RECT 54.88 13.34 55.09 18.14 ;
            RECT 55.39 13.34 55.6 18.14 ;
            RECT 55.69 0.68 55.9 3.43 ;
            RECT 55.69 4.9 55.9 7.65 ;
            RECT 55.69 9.12 55.9 11.87 ;
            RECT 55.69 22.07 55.9 24.44 ;
            RECT 55.69 25.47 55.9 27.4 ;
            RECT 55.69 28.87 55.9 31.24 ;
            RECT 55.845 18.32 60.525 18.58 ;
            RECT 56.2 0.68 56.41 3.43 ;
            RECT 56.2 4.9 56.41 7.65 ;
            RECT 56.2 9.12 56.41 11.87 ;
            RECT 56.2 22.07 56.41 24 ;
            RECT 56.2 25.47 56.41 27.4 ;
            RECT 56.2 28.87 56.41 30.8 ;
            RECT 56.605 3.61 66.385 3.87 ;
            RECT 56.605 7.83 66.385 8.09 ;
            RECT 56.605 12.05 66.385 12.31 ;
            RECT 56.605 24.18 66.79 24.44 ;
            RECT 56.605 27.58 66.79 27.84 ;
            RECT 56.605 30.98 66.79 31.24 ;
            RECT 58.055 18.32 58.315 20.25 ;
            RECT 60.77 13.34 60.98 18.14 ;
            RECT 61.28 13.34 61.49 18.14 ;
            RECT 61.365 3.61 61.625 3.9 ;
            RECT 61.365 7.83 61.625 8.94 ;
            RECT 61.365 12.05 61.625 12.75 ;
            RECT 62.13 13.34 62.34 18.14 ;
            RECT 62.315 18.32 62.665 18.58 ;
            RECT 62.36 18.32 62.62 20.25 ;
            RECT 62.64 13.34 62.85 18.14 ;
            RECT 63.15 13.34 63.36 18.14 ;
            RECT 63.335 18.32 63.685 18.58 ;
            RECT 63.38 18.32 63.64 20.25 ;
            RECT 63.66 13.34 63.87 18.14 ;
            RECT 64.17 13.34 64.38 18.14 ;
            RECT 64.355 18.32 64.705 18.58 ;
            RECT 64.4 18.32 64.66 20.25 ;
            RECT 64.68 13.34 64.89 18.14 ;
            RECT 65.19 13.34 65.4 18.14 ;
            RECT 65.375 18.32 65.725 18.58 ;
            RECT 65.42 18.32 65.68 20.25 ;
            RECT 65.7 13.34 65.91 18.14 ;
            RECT 66.21 13.34 66.42 18.14 ;
            RECT 66.395 18.32 66.745 18.58 ;
            RECT 66.44 18.32 66.7 20.25 ;
            RECT 66.58 0.68 66.79 3.43 ;
            RECT 66.58 4.9 66.79 7.65 ;
            RECT 66.58 9.12 66.79 11.87 ;
            RECT 66.58 22.07 66.79 24.44 ;
            RECT 66.58 25.47 66.79 27.84 ;
            RECT 66.58 28.87 66.79 31.24 ;
            RECT 66.72 13.34 66.93 18.14 ;
            RECT 67.09 0.68 67.3 3.43 ;
            RECT 67.09 4.9 67.3 8.09 ;
            RECT 67.09 7.83 77.68 8.09 ;
            RECT 67.09 9.12 67.3 11.87 ;
            RECT 67.09 22.07 67.3 24 ;
            RECT 67.09 25.47 67.3 27.4 ;
            RECT 67.09 28.87 67.3 30.8 ;
            RECT 67.23 13.34 67.44 18.14 ;
            RECT 67.415 18.32 67.765 18.58 ;
            RECT 67.46 18.32 67.72 20.25 ;
            RECT 67.495 3.61 77.275 3.87 ;
            RECT 67.495 12.05 77.275 12.31 ;
            RECT 67.495 24.18 77.68 24.44 ;
            RECT 67.495 27.58 77.275 27.84 ;
            RECT 67.495 30.98 77.275 31.24 ;
            RECT 67.74 13.34 67.95 18.14 ;
            RECT 68.25 13.34 68.46 18.14 ;
            RECT 68.435 18.32 68.785 18.58 ;
            RECT 68.48 18.32 68.74 20.25 ;
            RECT 68.76 13.34 68.97 18.14 ;
            RECT 69.27 13.34 69.48 18.14 ;
            RECT 69.455 18.32 69.805 18.58 ;
            RECT 69.5 18.32 69.76 20.25 ;
            RECT 69.78 13.34 69.99 18.14 ;
            RECT 70.29 13.34 70.5 18.14 ;
            RECT 70.475 18.32 70.825 18.58 ;
            RECT 70.52 18.32 70.78 20.25 ;
            RECT 70.8 13.34 71.01 18.14 ;
            RECT 71.31 13.34 71.52 18.14 ;
            RECT 71.495 18.32 71.845 18.58 ;
            RECT 71.54 18.32 71.8 20.25 ;
            RECT 71.82 13.34 72.03 18.14 ;
            RECT 72.255 3.61 72.515 3.9 ;
            RECT 72.255 12.05 72.515 12.75 ;
            RECT 72.255 27.58 72.515 28.69 ;
            RECT 72.255 30.98 72.515 31.27 ;
            RECT 72.33 13.34 72.54 18.14 ;
            RECT 72.515 18.32 72.865 18.58 ;
            RECT 72.56 18.32 72.82 21.07 ;
            RECT 72.84 13.34 73.05 18.14 ;
            RECT 73.35 13.34 73.56 18.14 ;
            RECT 73.535 18.32 73.885 18.58 ;
            RECT 73.58 18.32 73.84 21.48 ;
            RECT 73.86 13.34 74.07 18.14 ;
            RECT 74.37 13.34 74.58 18.14 ;
            RECT 74.555 18.32 74.905 18.58 ;
            RECT 74.6 18.32 74.86 21.07 ;
            RECT 74.88 13.34 75.09 18.14 ;
            RECT 75.8 13.34 76.01 18.14 ;
            RECT 75.985 18.32 76.335 18.58 ;
            RECT 76.03 18.32 76.29 21.48 ;
            RECT 76.31 13.34 76.52 18.14 ;
            RECT 76.82 13.34 77.03 18.14 ;
            RECT 77.005 18.32 77.355 18.58 ;
            RECT 77.05 18.32 77.31 21.07 ;
            RECT 77.33 13.34 77.54 18.14 ;
            RECT 77.47 0.68 77.68 3.43 ;
            RECT 77.47 4.9 77.68 8.09 ;
            RECT 77.47 9.12 77.68 11.87 ;
            RECT 77.47 22.07 77.68 24.44 ;
            RECT 77.47 25.47 77.68 27.4 ;
            RECT 77.47 28.87 77.68 30.8 ;
            RECT 77.84 13.34 78.05 18.14 ;
            RECT 77.98 0.68 78.19 3.43 ;
            RECT 77.98 4.9 78.19 8.09 ;
            RECT 77.98 7.83 88.57 8.09 ;
            RECT 77.98 9.12 78.19 11.87 ;
            RECT 77.98 22.07 78.19 24 ;
            RECT 77.98 25.47 78.19 27.84 ;
            RECT 77.98 27.58 88.57 27.84 ;
            RECT 77.98 28.87 78.19 30.8 ;
            RECT 78.385 3.61 88.165 3.87 ;
            RECT 78.385 12.05 88.165 12.31 ;
            RECT 78.385 24.18 88.57 24.44 ;
            RECT 78.385 30.98 88.165 31.24 ;
            RECT 78.69 13.34 78.9 18.14 ;
            RECT 78.875 18.32 79.225 18.58 ;
            RECT 78.92 18.32 79.18 21.07 ;
            RECT 79.2 13.34 79.41 18.14 ;
            RECT 79.71 13.34 79.92 18.14 ;
            RECT 79.895 18.32 80.245 18.58 ;
            RECT 79.94 18.32 80.2 21.48 ;
            RECT 80.22 13.34 80.43 18.14 ;
            RECT 81.14 13.34 81.35 18.14 ;
            RECT 81.325 18.32 81.675 18.58 ;
            RECT 81.37 18.32 81.63 21.48 ;
            RECT 81.65 13.34 81.86 18.14 ;
            RECT 82.16 13.34 82.37 18.14 ;
            RECT 82.615 18.32 87.295 18.58 ;
            RECT 83.145 3.61 83.405 3.9 ;
            RECT 83.145 12.05 83.405 12.75 ;
            RECT 83.145 30.98 83.405 31.27 ;
            RECT 84.825 18.32 85.085 21.07 ;
            RECT 87.54 13.34 87.75 18.14 ;
            RECT 88.05 13.34 88.26 18.14 ;
            RECT 88.36 0.68 88.57 3.43 ;
            RECT 88.36 4.9 88.57 8.09 ;
            RECT 88.36 9.12 88.57 11.87 ;
            RECT 88.36 22.07 88.57 24.44 ;
            RECT 88.36 25.47 88.57 27.84 ;
            RECT 88.36 28.87 88.57 30.8 ;
            RECT 88.87 0.68 89.08 3.43 ;
            RECT 88.87 4.9 89.08 8.09 ;
            RECT 88.87 7.83 99.46 8.09 ;
            RECT 88.87 9.12 89.08 11.87 ;
            RECT 88.87 22.07 89.08 24 ;
            RECT 88.87 25.47 89.08 27.84 ;
            RECT 88.87 27.58 99.46 27.84 ;
            RECT 88.87 28.87 89.08 30.8 ;
            RECT 88.9 13.34 89.11 18.14 ;
            RECT 89.085 18.32 89.435 18.58 ;
            RECT 89.13 18.32 89.39 21.07 ;
            RECT 89.275 3.61 99.055 3.87 ;
            RECT 89.275 12.05 99.055 12.31 ;
            RECT 89.275 24.18 99.46 24.44 ;
            RECT 89.275 30.98 99.055 31.24 ;
            RECT 89.41 13.34 89.62 18.14 ;
            RECT 89.92 13.34 90.13 18.14 ;
            RECT 90.105 18.32 90.455 18.58 ;
            RECT 90.15 18.32 90.41 21.07 ;
            RECT 90.43 13.34 90.64 18.14 ;
            RECT 90.94 13.34 91.15 18.14 ;
            RECT 91.125 18.32 91.475 18.58 ;
            RECT 91.17 18.32 91.43 21.07 ;
            RECT 91.45 13.34 91.66 18.14 ;
            RECT 91.96 13.34 92.17 18.14 ;
            RECT 92.145 18.32 92.495 18.58 ;
            RECT 92.19 18.32 92.45 21.07 ;
            RECT 92.47 13.34 92.68 18.14 ;
            RECT 92.98 13.34 93.19 18.14 ;
            RECT 93.165 18.32 93.515 18.58 ;
            RECT 93.21 18.32 93.47 21.07 ;
            RECT 93.49 13.34 93.7 18.14 ;
            RECT 94 13.34 94.21 18.14 ;
            RECT 94.035 3.61 94.295 3.9 ;
            RECT 94.035 12.05 94.295 12.75 ;
            RECT 94.035 30.98 94.295 31.27 ;
            RECT 94.185 18.32 94.535 18.58 ;
            RECT 94.23 18.32 94.49 21.07 ;
            RECT 94.51 13.34 94.72 18.14 ;
            RECT 95.02 13.34 95.23 18.14 ;
            RECT 95.205 18.32 95.555 18.58 ;
            RECT 95.25 18.32 95.51 21.07 ;
            RECT 95.53 13.34 95.74 18.14 ;
            RECT 96.04 13.34 96.25 18.14 ;
            RECT 96.225 18.32 96.575 18.58 ;
            RECT 96.27 18.32 96.53 21.07 ;
            RECT 96.55 13.34 96.76 18.14 ;
            RECT 97.06 13.34 97.27 18.14 ;
            RECT 97.245 18.32 97.595 18.58 ;
            RECT 97.29 18.32 97.55 21.07 ;
            RECT 97.57 13.34 97.78 18.14 ;
            RECT 98.08 13.34 98.29 18.14 ;
            RECT 98.265 18.32 98.615 18.58 ;
            RECT 98.31 18.32 98.57 21.07 ;
            RECT 98.59 13.34 98.8 18.14 ;
            RECT 99.1 13.34 99.31 18.14 ;
            RECT 99.25 0.68 99.46 3.43 ;
            RECT 99.25 4.9 99.46 8.09 ;
            RECT 99.25 9.12 99.46 11.87 ;
            RECT 99.25 22.07 99.46 24.44 ;
            RECT 99.25 25.47 99.46 27.84 ;
            RECT 99.25 28.87 99.46 30.8 ;
            RECT 99.285 18.32 99.635 18.58 ;
            RECT 99.33 18.32 99.59 21.07 ;
            RECT 99.61 13.34 99.82 18.14 ;
            RECT 99.76 0.68 99.97 3.43 ;
            RECT 99.76 4.9 99.97 8.09 ;
            RECT 99.76 7.83 110.35 8.09 ;
            RECT 99.76 9.12 99.97 11.87 ;
            RECT 99.76 22.07 99.97 24 ;
            RECT 99.76 25.47 99.97 27.84 ;
            RECT 99.76 27.58 110.35 27.84 ;
            RECT 99.76 28.87 99.97 30.8 ;
            RECT 100.12 13.34 100.33 18.14 ;
            RECT 100.165 3.61 109.945 3.87 ;
            RECT 100.165 12.05 109.945 12.31 ;
            RECT 100.165 24.18 110.35 24.44 ;
            RECT 100.165 30.98 109.945 31.24 ;
            RECT 100.305 18.32 100.655 18.58 ;
            RECT 100.35 18.32 100.61 21.07 ;
            RECT 100.63 13.34 100.84 18.14 ;
            RECT 101.14 13.34 101.35 18.14 ;
            RECT 101.325 18.32 101.675 18.58 ;
            RECT 101.37 18.32 101.63 21.07 ;
            RECT 101.65 13.34 101.86 18.14 ;
            RECT 102.16 13.34 102.37 18.14 ;
            RECT 102.345 18.32 102.695 18.58 ;
            RECT 102.39 18.32 102.65 21.07 ;
            RECT 102.67 13.34 102.88 18.14 ;
            RECT 103.18 13.34 103.39 18.14 ;
            RECT 103.365 18.32 103.715 18.58 ;
            RECT 103.41 18.32 103.67 21.07 ;
            RECT 103.69 13.34 103.9 18.14 ;
            RECT 104.2 13.34 104.41 18.14 ;
            RECT 104.385 18.32 104.735 18.58 ;
            RECT 104.43 18.32 104.69 21.07 ;
            RECT 104.71 13.34 104.92 18.14 ;
            RECT 104.925 3.61 105.185 3.9 ;
            RECT 104.925 12.05 105.185 12.75 ;
            RECT 104.925 30.98 105.185 31.27 ;
            RECT 105.22 13.34 105.43 18.14 ;
            RECT 105.405 18.32 105.755 18.58 ;
            RECT 105.45 18.32 105.71 21.07 ;
            RECT 105.73 13.34 105.94 18.14 ;
            RECT 106.24 13.34 106.45 18.14 ;
            RECT 106.425 18.32 106.775 18.58 ;
            RECT 106.47 18.32 106.73 21.07 ;
            RECT 106.75 13.34 106.96 18.14 ;
            RECT 107.26 13.34 107.47 18.14 ;
            RECT 107.445 18.32 107.795 18.58 ;
            RECT 107.49 18.32 107.75 21.07 ;
            RECT 107.77 13.34 107.98 18.14 ;
            RECT 108.28 13.34 108.49 18.14 ;
            RECT 108.465 18.32 108.815 18.58 ;
            RECT 108.51 18.32 108.77 21.07 ;
            RECT 108.79 13.34 109 18.14 ;
            RECT 109.3 13.34 109.51 18.14 ;
            RECT 109.705 18.32 119.89 18.58 ;
            RECT 110.14 0.68 110.35 3.43 ;
            RECT 110.14 4.9 110.35 8.09 ;
            RECT 110.14 9.12 110.35 11.87 ;
            RECT 110.14 22.07 110.35 24.44 ;
            RECT 110.14 25.47 110.35 27.84 ;
            RECT 110.14 28.87 110.35 30.8 ;
            RECT 110.65 0.68 110.86 3.43 ;
            RECT 110.65 4.9 110.86 8.09 ;
            RECT 110.65 7.83 121.24 8.09 ;
            RECT 110.65 9.12 110.86 11.87 ;
            RECT 110.65 22.07 110.86 24 ;
            RECT 110.65 25.47 110.86 27.84 ;
            RECT 110.65 27.58 121.24 27.84 ;
            RECT 110.65 28.87 110.86 30.8 ;
            RECT 111.055 3.61 120.835 3.87 ;
            RECT 111.055 12.05 120.835 12.31 ;
            RECT 111.055 24.18 121.24 24.44 ;
            RECT 111.055 30.98 120.835 31.24 ;
            RECT 114.465 18.32 114.725 21.48 ;
            RECT 115.815 3.61 116.075 3.9 ;
            RECT 115.815 12.05 116.075 12.75 ;
            RECT 115.815 30.98 116.075 31.27 ;
            RECT 119.68 13.34 119.89 18.58 ;
            RECT 120.19 13.34 120.4 18.14 ;
            RECT 120.595 18.32 130.375 18.58 ;
            RECT 121.03 0.68 121.24 3.43 ;
            RECT 121.03 4.9 121.24 8.09 ;
            RECT 121.03 9.12 121.24 11.87 ;
            RECT 121.03 22.07 121.24 24.44 ;
            RECT 121.03 25.47 121.24 27.84 ;
            RECT 121.03 28.87 121.24 30.8 ;
            RECT 121.54 0.68 121.75 3.43 ;
            RECT 121.54 4.9 121.75 8.09 ;
            RECT 121.54 7.83 132.13 8.09 ;
            RECT 121.54 9.12 121.75 11.87 ;
            RECT 121.54 22.07 121.75 24 ;
            RECT 121.54 25.47 121.75 27.84 ;
            RECT 121.54 27.58 132.13 27.84 ;
            RECT 121.54 28.87 121.75 30.8 ;
            RECT 121.945 3.61 131.725 3.87 ;
            RECT 121.945 12.05 131.725 12.31 ;
            RECT 121.945 24.18 131.725 24.44 ;
            RECT 121.945 30.98 132.13 31.24 ;
            RECT 125.355 18.32 125.615 21.48 ;
            RECT 126.705 3.61 126.965 4.31 ;
            RECT 126.705 12.05 126.965 13.16 ;
            RECT 126.705 24.18 126.965 24.47 ;
            RECT 130.57 13.34 130.78 18.14 ;
            RECT 131.49 13.34 131.7 18.14 ;
            RECT 131.92 0.68 132.13 3.43 ;
            RECT 131.92 4.9 132.13 8.09 ;
            RECT 131.92 9.12 132.13 11.87 ;
            RECT 131.92 22.07 132.13 24 ;
            RECT 131.92 25.47 132.13 27.84 ;
            RECT 131.92 28.87 132.13 31.24 ;
            RECT 131.955 18.32 136.08 18.58 ;
            RECT 132.43 0.68 132.64 3.43 ;
            RECT 132.43 4.9 132.64 8.09 ;
            RECT 132.43 7.83 143.02 8.09 ;
            RECT 132.43 9.12 132.64 11.87 ;
            RECT 132.43 22.07 132.64 24 ;
            RECT 132.43 25.47 132.64 27.84 ;
            RECT 132.43 27.58 143.02 27.84 ;
            RECT 132.43 28.87 132.64 30.8 ;
            RECT 132.835 3.61 142.615 3.87 ;
            RECT 132.835 12.05 142.615 12.31 ;
            RECT 132.835 24.18 142.615 24.44 ;
            RECT 132.835 30.98 143.02 31.24 ;
            RECT 133.655 18.32 133.915 21.89 ;
            RECT 135.87 13.34 136.08 18.58 ;
            RECT 136.38 13.34 136.59 18.14 ;
            RECT 136.845 18.32 140.97 18.58 ;
            RECT 137.595 3.61 137.855 4.31 ;
            RECT 137.595 12.05 137.855 13.16 ;
            RECT 137.595 24.18 137.855 24.47 ;
            RECT 138.545 18.32 138.805 21.89 ;
            RECT 140.76 13.34 140.97 18.58 ;
            RECT 141.27 13.34 141.48 18.14 ;
            RECT 141.78 13.34 141.99 18.14 ;
            RECT 142.245 18.32 146.37 18.58 ;
            RECT 142.81 0.68 143.02 3.43 ;
            RECT 142.81 4.9 143.02 8.09 ;
            RECT 142.81 9.12 143.02 11.87 ;
            RECT 142.81 22.07 143.02 24 ;
            RECT 142.81 25.47 143.02 27.84 ;
            RECT 142.81 28.87 143.02 31.24 ;
            RECT 143.32 0.68 143.53 3.43 ;
            RECT 143.32 4.9 143.53 8.09 ;
            RECT 143.32 7.83 153.91 8.09 ;
            RECT 143.32 9.12 143.53 11.87 ;
            RECT 143.32 22.07 143.53 24 ;
            RECT 143.32 25.47 143.53 27.84 ;
            RECT 143.32 27.58 153.91 27.84 ;
            RECT 143.32 28.87 143.53 30.8 ;
            RECT 143.725 3.61 153.505 3.87 ;
            RECT 143.725 12.05 153.505 12.31 ;
            RECT 143.725 24.18 153.505 24.44 ;
            RECT 143.725 30.98 153.91 31.24 ;
            RECT 143.945 18.32 144.205 21.89 ;
            RECT 146.16 13.34 146.37 18.58 ;
            RECT 146.67 13.34 146.88 18.14 ;
            RECT 147.135 18.32 151.26 18.58 ;
            RECT 148.485 3.61 148.745 4.31 ;
            RECT 148.485 12.05 148.745 13.16 ;
            RECT 148.485 24.18 148.745 24.47 ;
            RECT 148.835 18.32 149.095 21.89 ;
            RECT 151.05 13.34 151.26 18.58 ;
            RECT 151.56 13.34 151.77 18.14 ;
            RECT 152.025 18.32 155.685 18.58 ;
            RECT 153.7 0.68 153.91 3.43 ;
            RECT 153.7 4.9 153.91 8.09 ;
            RECT 153.7 9.12 153.91 11.87 ;
            RECT 153.7 22.07 153.91 24 ;
            RECT 153.7 25.47 153.91 27.84 ;
            RECT 153.7 28.87 153.91 31.24 ;
            RECT 153.725 18.32 153.985 21.89 ;
            RECT 154.21 0.68 154.42 3.43 ;
            RECT 154.21 4.9 154.42 8.09 ;
            RECT 154.21 7.83 164.8 8.09 ;
            RECT 154.21 9.12 154.42 11.87 ;
            RECT 154.21 22.07 154.42 24 ;
            RECT 154.21 25.47 154.42 27.84 ;
            RECT 154.21 27.58 164.8 27.84 ;
            RECT 154.21 28.87 154.42 30.8 ;
            RECT 154.615 3.61 164.395 3.87 ;
            RECT 154.615 12.05 164.395 12.31 ;
            RECT 154.615 24.18 164.395 24.44 ;
            RECT 154.615 30.98 164.8 31.24 ;
            RECT 155.94 13.34 156.15 18.14 ;
            RECT 156.45 13.34 156.66 18.14 ;
            RECT 156.915 18.32 160.575 18.58 ;
            RECT 158.615 18.32 158.875 21.89 ;
            RECT 159.375 3.61 159.635 4.31 ;
            RECT 159.375 12.05 159.635 13.16 ;
            RECT 159.375 24.18 159.635 24.47 ;
            RECT 160.83 13.34 161.04 18.14 ;
            RECT 161.34 13.34 161.55 18.14 ;
            RECT 161.85 13.34 162.06 18.14 ;
            RECT 162.315 18.32 165.975 18.58 ;
            RECT 164.015 18.32 164.275 21.89 ;
            RECT 164.59 0.68 164.8 3.43 ;
            RECT 164.59 4.9 164.8 8.09 ;
            RECT 164.59 9.12 164.8 11.87 ;
            RECT 164.59 22.07 164.8 24 ;
            RECT 164.59 25.47 164.8 27.84 ;
            RECT 164.59 28.87 164.8 31.24 ;
            RECT 165.1 0.68 165.31 3.43 ;
            RECT 165.1 4.9 165.31 8.09 ;
            RECT 165.1 7.83 175.69 8.09 ;
            RECT 165.1 9.12 165.31 11.87 ;
            RECT 165.1 22.07 165.31 24 ;
            RECT 165.1 25.47 165.31 27.84 ;
            RECT 165.1 27.58 175.69 27.84 ;
            RECT 165.1 28.87 165.31 30.8 ;
            RECT 165.505 3.61 175.285 3.87 ;
            RECT 165.505 12.05 175.285 12.31 ;
            RECT 165.505 24.18 175.285 24.44 ;
            RECT 165.505 30.98 175.69 31.24 ;
            RECT 166.23 13.34 166.44 18.14 ;
            RECT 166.74 13.34 166.95 18.14 ;
            RECT 167.205 18.32 170.865 18.58 ;
            RECT 168.905 18.32 169.165 21.89 ;
            RECT 170.265 3.61 170.525 4.31 ;
            RECT 170.265 12.05 170.525 13.16 ;
            RECT 170.265 24.18 170.525 24.47 ;
            RECT 171.12 13.34 171.33 18.14 ;
            RECT 171.63 13.34 171.84 18.14 ;
            RECT 172.095 18.32 175.755 18.58 ;
            RECT 173.795 18.32 174.055 21.89 ;
            RECT 175.48 0.68 175.69 3.43 ;
            RECT 175.48 4.9 175.69 8.09 ;
            RECT 175.48 9.12 175.69 11.87 ;
            RECT 175.48 22.07 175.69 24 ;
            RECT 175.48 25.47 175.69 27.84 ;
            RECT 175.48 28.87 175.69 31.24 ;
            RECT 175.99 0.68 176.2 3.43 ;
            RECT 175.99 4.9 176.2 7.65 ;
            RECT 175.99 9.12 176.2 11.87 ;
            RECT 175.99 22.07 176.2 24 ;
            RECT 175.99 25.47 176.2 27.4 ;
            RECT 175.99 28.87 176.2 30.8 ;
            RECT 176.01 13.34 176.22 18.14 ;
            RECT 176.395 3.61 186.175 3.87 ;
            RECT 176.395 7.83 186.175 8.09 ;
            RECT 176.395 12.05 186.175 12.31 ;
            RECT 176.395 24.18 186.58 24.44 ;
            RECT 176.395 27.58 186.175 27.84 ;
            RECT 176.395 30.98 186.58 31.24 ;
            RECT 176.52 13.34 176.73 18.14 ;
            RECT 176.985 18.32 180.645 18.58 ;
            RECT 178.685 18.32 178.945 21.89 ;
            RECT 180.9 13.34 181.11 18.14 ;
            RECT 181.155 3.61 181.415 4.31 ;
            RECT 181.155 7.83 181.415 8.53 ;
            RECT 181.155 12.05 181.415 13.16 ;
            RECT 181.155 27.58 181.415 28.28 ;
            RECT 181.41 13.34 181.62 18.14 ;
            RECT 181.92 13.34 182.13 18.14 ;
            RECT 182.385 18.32 186.045 18.58 ;
            RECT 184.085 18.32 184.345 21.89 ;
            RECT 186.3 13.34 186.51 18.14 ;
            RECT 186.37 0.68 186.58 3.43 ;
            RECT 186.37 4.9 186.58 7.65 ;
            RECT 186.37 9.12 186.58 11.87 ;
            RECT 186.37 22.07 186.58 24.44 ;
            RECT 186.37 25.47 186.58 27.4 ;
            RECT 186.37 28.87 186.58 31.24 ;
            RECT 186.81 13.34 187.02 18.14 ;
            RECT 186.88 0.68 187.09 3.43 ;
            RECT 186.88 4.9 187.09 7.65 ;
            RECT 186.88 9.12 187.09 11.87 ;
            RECT 186.88 22.07 187.09 24 ;
            RECT 186.88 25.47 187.09 27.4 ;
            RECT 186.88 28.87 187.09 30.8 ;
            RECT 187.275 18.32 190.935 18.58 ;
            RECT 187.285 3.61 197.065 3.87 ;
            RECT 187.285 7.83 197.065 8.09 ;
            RECT 187.285 12.05 197.065 12.31 ;
            RECT 187.285 24.18 197.47 24.44 ;
            RECT 187.285 27.58 197.065 27.84 ;
            RECT 187.285 30.98 197.47 31.24 ;
            RECT 188.975 18.32 189.235 21.89 ;
            RECT 191.19 13.34 191.4 18.14 ;
            RECT 191.7 13.34 191.91 18.14 ;
            RECT 192.045 3.61 192.305 4.31 ;
            RECT 192.045 7.83 192.305 8.53 ;
            RECT 192.045 12.05 192.305 13.16 ;
            RECT 192.045 27.58 192.305 27.87 ;
            RECT 192.165 18.32 195.825 18.58 ;
            RECT 193.865 18.32 194.125 20.66 ;
            RECT 196.08 13.34 196.29 18.14 ;
            RECT 196.59 13.34 196.8 18.14 ;
            RECT 197.055 18.32 200.715 18.58 ;
            RECT 197.26 0.68 197.47 3.43 ;
            RECT 197.26 4.9 197.47 7.65 ;
            RECT 197.26 9.12 197.47 11.87 ;
            RECT 197.26 22.07 197.47 24.44 ;
            RECT 197.26 25.47 197.47 27.4 ;
            RECT 197.26 28.87 197.47 31.24 ;
            RECT 197.77 0.68 197.98 3.43 ;
            RECT 197.77 4.9 197.98 7.65 ;
            RECT 197.77 9.12 197.98 11.87 ;
            RECT 197.77 22.07 197.98 24 ;
            RECT 197.77 25.47 197.98 27.4 ;
            RECT 197.77 28.87 197.98 30.8 ;
            RECT 198.175 3.61 207.955 3.87 ;
            RECT 198.175 7.83 207.955 8.09 ;
            RECT 198.175 12.05 207.955 12.31 ;
            RECT 198.175 24.18 208.36 24.44 ;
            RECT 198.175 27.58 207.955 27.84 ;
            RECT 198.175 30.98 208.36 31.24 ;
            RECT 198.755 18.32 199.015 21.48 ;
            RECT 200.97 13.34 201.18 18.14 ;
            RECT 201.48 13.34 201.69 18.14 ;
            RECT 201.99 13.34 202.2 18.14 ;
            RECT 202.455 18.32 206.115 18.58 ;
            RECT 202.935 3.61 203.195 4.72 ;
            RECT 202.935 7.83 203.195 8.53 ;
            RECT 202.935 12.05 203.195 13.16 ;
            RECT 202.935 27.58 203.195 28.28 ;
            RECT 204.155 18.32 204.415 21.48 ;
            RECT 206.37 13.34 206.58 18.14 ;
            RECT 206.88 13.34 207.09 18.14 ;
            RECT 207.345 18.32 211.005 18.58 ;
            RECT 208.15 0.68 208.36 3.43 ;
            RECT 208.15 4.9 208.36 7.65 ;
            RECT 208.15 9.12 208.36 11.87 ;
            RECT 208.15 22.07 208.36 24.44 ;
            RECT 208.15 25.47 208.36 27.4 ;
            RECT 208.15 28.87 208.36 31.24 ;
            RECT 208.66 0.68 208.87 3.43 ;
            RECT 208.66 4.9 208.87 7.65 ;
            RECT 208.66 9.12 208.87 11.87 ;
            RECT 208.66 22.07 208.87 24 ;
            RECT 208.66 25.47 208.87 27.4 ;
            RECT 208.66 28.87 208.87 30.8 ;
            RECT 209.045 18.32 209.305 20.66 ;
            RECT 209.065 3.61 218.845 3.87 ;
            RECT 209.065 7.83 218.845 8.09 ;
            RECT 209.065 12.05 218.845 12.31 ;
            RECT 209.065 24.18 219.25 24.44 ;
            RECT 209.065 27.58 219.25 27.84 ;
            RECT 209.065 30.98 219.25 31.24 ;
            RECT 211.26 13.34 211.47 18.14 ;
            RECT 211.77 13.34 211.98 18.14 ;
            RECT 212.235 18.32 215.895 18.58 ;
            RECT 213.825 3.61 214.085 4.72 ;
            RECT 213.825 7.83 214.085 8.12 ;
            RECT 213.825 12.05 214.085 13.16 ;
            RECT 213.935 18.32 214.195 20.66 ;
            RECT 216.15 13.34 216.36 18.14 ;
            RECT 216.66 13.34 216.87 18.14 ;
            RECT 217.125 18.32 220.785 18.58 ;
            RECT 218.825 18.32 219.085 21.48 ;
            RECT 219.04 0.68 219.25 3.43 ;
            RECT 219.04 4.9 219.25 7.65 ;
            RECT 219.04 9.12 219.25 11.87 ;
            RECT 219.04 22.07 219.25 24.44 ;
            RECT 219.04 25.47 219.25 27.84 ;
            RECT 219.04 28.87 219.25 31.24 ;
            RECT 219.55 0.68 219.76 3.43 ;
            RECT 219.55 4.9 219.76 7.65 ;
            RECT 219.55 9.12 219.76 11.87 ;
            RECT 219.55 22.07 219.76 24 ;
            RECT 219.55 25.47 219.76 27.4 ;
            RECT 219.55 28.87 219.76 30.8 ;
            RECT 219.955 3.61 229.735 3.87 ;
            RECT 219.955 7.83 229.735 8.09 ;
            RECT 219.955 12.05 229.735 12.31 ;
            RECT 219.955 24.18 230.14 24.44 ;
            RECT 219.955 27.58 230.14 27.84 ;
            RECT 219.955 30.98 230.14 31.24 ;
            RECT 221.04 13.34 221.25 18.14 ;
            RECT 221.55 13.34 221.76 18.14 ;
            RECT 222.06 13.34 222.27 18.14 ;
            RECT 222.525 18.32 226.185 18.58 ;
            RECT 224.225 18.32 224.485 21.48 ;
            RECT 224.715 3.61 224.975 4.72 ;
            RECT 224.715 7.83 224.975 8.12 ;
            RECT 224.715 12.05 224.975 13.16 ;
            RECT 226.44 13.34 226.65 18.14 ;
            RECT 226.95 13.34 227.16 18.14 ;
            RECT 227.415 18.32 231.075 18.58 ;
            RECT 229.115 18.32 229.375 20.66 ;
            RECT 229.93 0.68 230.14 3.43 ;
            RECT 229.93 4.9 230.14 7.65 ;
            RECT 229.93 9.12 230.14 11.87 ;
            RECT 229.93 22.07 230.14 24.44 ;
            RECT 229.93 25.47 230.14 27.84 ;
            RECT 229.93 28.87 230.14 31.24 ;
            RECT 230.44 0.68 230.65 3.87 ;
            RECT 230.44 3.61 241.03 3.87 ;
            RECT 230.44 4.9 230.65 8.09 ;
            RECT 230.44 7.83 241.03 8.09 ;
            RECT 230.44 9.12 230.65 12.31 ;
            RECT 230.44 12.05 241.03 12.31 ;
            RECT 230.44 22.07 230.65 24.44 ;
            RECT 230.44 24.18 241.03 24.44 ;
            RECT 230.44 25.47 230.65 27.84 ;
            RECT 230.44 27.58 241.03 27.84 ;
            RECT 230.44 28.87 230.65 31.24 ;
            RECT 230.44 30.98 241.03 31.24 ;
            RECT 231.33 13.34 231.54 18.14 ;
            RECT 240.82 0.68 241.03 3.87 ;
            RECT 240.82 4.9 241.03 8.09 ;
            RECT 240.82 9.12 241.03 12.31 ;
            RECT 240.82 22.07 241.03 24.44 ;
            RECT 240.82 25.47 241.03 27.84 ;
            RECT 240.82 28.87 241.03 31.24 ;
            RECT 244.795 0.03 245.095 32.61 ;
        LAYER Metal2 ;
            RECT 0.035 13.385 120.44 13.585 ;
            RECT 0.035 22.115 230.69 22.315 ;
            RECT 0.035 25.515 230.69 25.715 ;
            RECT 0.035 28.915 230.69 29.115 ;
            RECT 0.33 0 0.53 10.185 ;
            RECT 0.33 9.985 245.09 10.185 ;
            RECT 0.74 0 0.94 9.775 ;
            RECT 0.74 1.135 230.18 1.335 ;
            RECT 0.74 5.355 230.18 5.555 ;
            RECT 0.74 9.575 230.18 9.775 ;
            RECT 1.15 0 1.35 0.925 ;
            RECT 1.15 0.725 245.09 0.925 ;
            RECT 1.15 1.545 1.35 5.145 ;
            RECT 1.15 1.545 245.09 1.745 ;
            RECT 1.15 4.945 245.09 5.145 ;
            RECT 1.15 5.765 1.35 9.365 ;
            RECT 1.15 5.765 245.09 5.965 ;
            RECT 1.15 9.165 245.09 9.365 ;
            RECT 1.965 18.365 245.125 18.565 ;
            RECT 2.22 13.795 7 13.995 ;
            RECT 2.65 18.775 5.725 18.975 ;
            RECT 3.24 14.205 5.98 14.405 ;
            RECT 3.75 14.615 76.05 14.815 ;
            RECT 5.52 27.625 192.32 27.825 ;
            RECT 6.2 14.205 245.125 14.405 ;
            RECT 7.81 13.795 8.53 13.995 ;
            RECT 7.98 25.925 197.51 26.125 ;
            RECT 8.58 15.025 242.38 15.225 ;
            RECT 9.345 18.775 245.125 18.975 ;
            RECT 9.6 13.795 14.38 13.995 ;
            RECT 10.03 19.185 13.105 19.385 ;
            RECT 10.62 15.435 13.36 15.635 ;
            RECT 12.6 1.955 241.97 2.155 ;
            RECT 12.6 6.175 241.56 6.375 ;
            RECT 12.6 10.395 241.56 10.595 ;
            RECT 12.9 28.035 203.21 28.235 ;
            RECT 15.19 13.795 15.91 13.995 ;
            RECT 15.36 26.335 208.4 26.535 ;
            RECT 16.725 19.185 245.125 19.385 ;
            RECT 16.98 13.795 21.76 13.995 ;
            RECT 17.41 19.595 20.485 19.795 ;
            RECT 17.79 3.655 243.2 3.855 ;
            RECT 17.79 7.875 242.79 8.075 ;
            RECT 17.79 12.095 242.79 12.295 ;
            RECT 18 15.435 72.23 15.635 ;
            RECT 22.83 13.795 77.56 13.995 ;
            RECT 22.98 22.525 121.28 22.725 ;
            RECT 22.98 26.745 230.18 26.945 ;
            RECT 22.98 29.325 66.83 29.525 ;
            RECT 24.105 19.595 245.125 19.795 ;
            RECT 24.36 15.845 29.14 16.045 ;
            RECT 24.79 20.005 33.205 20.205 ;
            RECT 25.2 16.255 45.3 16.455 ;
            RECT 30.21 15.845 243.61 16.045 ;
            RECT 30.72 16.665 244.84 16.865 ;
            RECT 34.38 6.585 244.43 6.785 ;
            RECT 39.06 17.075 244.43 17.275 ;
            RECT 39.57 8.285 244.84 8.485 ;
            RECT 45.27 10.805 242.38 11.005 ;
            RECT 45.775 20.005 245.125 20.205 ;
            RECT 46.03 16.255 50.81 16.455 ;
            RECT 46.52 20.415 54.875 20.615 ;
            RECT 47.05 17.485 72.07 17.685 ;
            RECT 50.46 12.505 244.02 12.705 ;
            RECT 52.39 16.255 242.79 16.455 ;
            RECT 55.65 11.215 243.61 11.415 ;
            RECT 56.16 6.995 242.38 7.195 ;
            RECT 60.73 17.895 241.56 18.095 ;
            RECT 61.35 8.695 244.02 8.895 ;
            RECT 66.2 22.935 230.18 23.135 ;
            RECT 66.54 7.405 243.61 7.605 ;
            RECT 71.94 24.225 170.54 24.425 ;
            RECT 71.94 31.025 116.09 31.225 ;
            RECT 72.08 28.445 72.8 28.645 ;
            RECT 72.35 20.415 229.39 20.615 ;
            RECT 72.545 20.825 245.125 21.025 ;
            RECT 72.8 15.435 77.58 15.635 ;
            RECT 73.17 21.235 81.645 21.435 ;
            RECT 73.82 17.485 109.04 17.685 ;
            RECT 77.27 23.345 175.73 23.545 ;
            RECT 77.27 29.325 121.28 29.525 ;
            RECT 77.34 27.155 78.06 27.355 ;
            RECT 77.68 21.645 189.25 21.845 ;
            RECT 79.16 13.795 243.2 13.995 ;
            RECT 87.5 14.615 241.97 14.815 ;
            RECT 108.43 29.735 230.18 29.935 ;
            RECT 114.45 21.235 125.63 21.435 ;
            RECT 121.5 2.365 242.38 2.565 ;
            RECT 121.5 11.625 241.97 11.825 ;
            RECT 125.24 13.385 231.58 13.585 ;
            RECT 126.69 4.065 244.02 4.265 ;
            RECT 126.69 12.915 243.2 13.115 ;
            RECT 130.53 15.435 244.02 15.635 ;
            RECT 131.88 2.775 243.61 2.975 ;
            RECT 155.9 17.485 227.2 17.685 ;
            RECT 197.73 3.185 241.56 3.385 ;
            RECT 198.74 21.235 242.38 21.435 ;
            RECT 202.92 4.475 242.79 4.675 ;
        LAYER Metal3 ;
            RECT 0.33 0 1.35 10.185 ;
            RECT 0.33 0.725 230.18 1.745 ;
            RECT 0.33 4.945 230.18 5.965 ;
            RECT 0.33 9.165 230.18 10.185 ;
            RECT 2.695 13.75 2.895 19.02 ;
            RECT 5.565 14.16 5.765 27.87 ;
            RECT 8.025 13.75 8.225 26.17 ;
            RECT 10.075 13.75 10.275 19.43 ;
            RECT 12.945 15.39 13.145 28.28 ;
            RECT 15.405 13.75 15.605 26.58 ;
            RECT 17.455 13.75 17.655 19.84 ;
            RECT 24.835 15.8 25.035 20.25 ;
            RECT 25.245 16.21 25.445 26.99 ;
            RECT 46.565 16.21 46.765 20.66 ;
            RECT 66.245 17.44 66.445 29.57 ;
            RECT 71.985 15.39 72.185 31.27 ;
            RECT 72.395 14.57 72.595 28.69 ;
            RECT 73.215 15.39 73.415 21.48 ;
            RECT 77.315 13.75 77.515 29.57 ;
            RECT 77.725 21.6 77.925 27.4 ;
            RECT 108.475 17.44 108.675 29.98 ;
            RECT 125.285 13.34 125.485 21.48 ;
            RECT 241.315 3.14 241.515 18.14 ;
            RECT 241.725 1.91 241.925 14.86 ;
            RECT 242.135 2.32 242.335 21.48 ;
            RECT 242.545 4.43 242.745 16.5 ;
            RECT 242.955 3.61 243.155 14.04 ;
            RECT 243.365 0 243.565 16.09 ;
            RECT 243.775 4.02 243.975 15.68 ;
            RECT 244.185 6.54 244.385 17.32 ;
            RECT 244.595 8.24 244.795 16.91 ;
        LAYER Metal4 ;
            RECT 243.275 6.48 243.655 6.86 ;
            RECT 243.685 7.92 244.065 8.3 ;
        LAYER Metal5 ;
            RECT 223.41 6.57 242.91 26.07 ;
            RECT 242.71 6.57 243.465 6.77 ;
            RECT 243.275 6.48 243.655 6.86 ;
            RECT 243.565 7.8 244.185 8.42 ;
        LAYER TopMetal1 ;
            RECT 224.13 7.29 242.19 25.35 ;
            RECT 240.55 7.29 243.875 8.93 ;
            RECT 243.055 7.29 244.695 8.93 ;
    END
END pcma
END LIBRARY

