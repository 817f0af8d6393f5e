#pragma once

#include <string>

namespace rivet::nbti {

// rate constants of the reaction-diffusion law, in the paper's units
struct RateConstants {
    double k_f = 0;                        // 1/s
    double k_r = 0;                        // cm3/s
    double N_0 = 0;                        // 1/cm2
    double D_H2 = 0;                       // cm2/s
};

// the unknown factors of equations 1 and 2 are one prefactor, fixed by a single shift at a
// single age under the calibration's own rate constants; the law then moves with the inputs
struct Law {
    RateConstants rates;
    double stress_temperature = 125;       // C, recorded only: these constants have no temperature term
    double year_days = 365.25;
    double calibration_shift_mV = 0;
    double calibration_years = 0;
    RateConstants calibration_rates;
};

constexpr double time_exponent = 1.0 / 6;

// N_IT(t) of equation 1 without the (k_H/k_H2)^(1/3) factor, in 1/cm2 over that factor
double trap_density(const RateConstants& rates, double seconds);

double prefactor_mV(const Law& law);

// threshold shift of a PMOS under constant stress for this many years
double shift_mV(const Law& law, double years);

// throws rivet::Error when a constant is not a positive finite number
void check(const Law& law, const std::string& source);

}
