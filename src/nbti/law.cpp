#include "nbti/law.hpp"

#include <cmath>

#include "core/error.hpp"

namespace rivet::nbti {

namespace {

void check_positive(double value, const std::string& name, const std::string& source)
{
    if (!std::isfinite(value) || value <= 0)
        fail(source + ": " + name + " must be a positive number");
}

}

double trap_density(const RateConstants& rates, double seconds)
{
    return std::pow(rates.k_f * rates.N_0 / rates.k_r, 2.0 / 3) * std::pow(6 * rates.D_H2 * seconds, time_exponent);
}

double prefactor_mV(const Law& law)
{
    double seconds = law.calibration_years * law.year_days * 86400;
    return law.calibration_shift_mV / trap_density(law.calibration_rates, seconds);
}

double shift_mV(const Law& law, double years)
{
    if (!std::isfinite(years) || years < 0)
        fail("an age must be zero or more years");
    return prefactor_mV(law) * trap_density(law.rates, years * law.year_days * 86400);
}

void check(const Law& law, const std::string& source)
{
    for (const auto* rates : {&law.rates, &law.calibration_rates}) {
        std::string prefix = rates == &law.rates ? "" : "calibration ";
        check_positive(rates->k_f, prefix + "k_f", source);
        check_positive(rates->k_r, prefix + "k_r", source);
        check_positive(rates->N_0, prefix + "N_0", source);
        check_positive(rates->D_H2, prefix + "D_H2", source);
    }
    check_positive(law.year_days, "year_days", source);
    check_positive(law.calibration_shift_mV, "calibration shift_mV", source);
    check_positive(law.calibration_years, "calibration years", source);
    if (!std::isfinite(law.stress_temperature))
        fail(source + ": stress_temperature must be a number");
}

}
