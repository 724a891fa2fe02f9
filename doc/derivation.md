# Closed-form sigma of DNL and INL

The proposed DAC of "A low power low area capacitor array based Digital to Analog Converter architecture" (Purushothaman and Parikh, Section 2) makes an N-bit level from an (N-1)-bit binary array on TOP and four single units. C_T and C_A sit on TOP, C_B and C_C sit on the second floating node V1, and when D0 is 1 the switches Sd and Sd1 move the bottom plates of C_T and C_A onto V1. Mismatch of the units moves every level. This note derives the sigma of INL and DNL that it causes, for the proposed array and for the conventional binary-weighted array of 2^N units that we use as its reference. The function closed_form in gilcap.dac.sigma evaluates the general sums below at every code, and midcode_dnl_approx returns the short midcode forms.

## Method

We follow Section 3 of the paper (Eqs. 6 to 10), which takes its procedure from its reference [4]. Our copy of the paper stops after Eq. 10 and has no reference list. We take [4] to be Saberi, Lotfi, Mafinezhad and Serdijn, "Analysis of power consumption and linearity in capacitive digital-to-analog converters used in successive approximation ADCs" (IEEE Transactions on Circuits and Systems I, 2011). We have not read that paper, so we apply the method as Section 3 describes it:

1. Every error is in the unit capacitors, and the unit errors are independent Gaussian with a relative sigma σ_u (Eqs. 6 to 8). A group of n units then has an error δ with variance n σ_u² (Eq. 9).
2. Each level is expanded to first order in the group errors.
3. The end-point fit is applied to that expansion, so every INL and DNL value is a weighted sum of independent group errors.

Eq. 10 writes the level with every capacitor at its nominal multiple of C0, so it cannot carry the errors of C_T to C_C. We therefore differentiate the charge solution behind Eq. 1, with each capacitor kept separate.

## Notation

| Symbol | Meaning |
|---|---|
| N | resolution in bits |
| M | 2^(N-1) |
| F | 2^N - 1, the full-scale code |
| k | the code, k = 2a + D0 |
| a | the upper N-1 bits of the code |
| C_k, d_k | the binary group of 2^(k-1) units driven by bit d_k of a, for k = 1 to N-1 |
| C_T, C_A, C_B, C_C | one unit each, the paper's C1 to C4 |
| A, B | capacitance of the binary groups with the bottom plate on VREF, on VSS |
| s_k,g | d(V(k)/VREF)/dC_g at nominal values, with C in units of C0 |

Note that the paper's binary capacitor C_N of Eq. 6, with 2^(N-2) units, is our C_(N-1). Our index is one lower throughout.

## Levels of the proposed array

With D0 = 0, Sd and Sd1 are open. The bottom plate of C_T is on VSS, the bottom plate of C_A floats, so C_A holds no charge, and V1 is cut off from TOP. Charge conservation on TOP from reset gives

```
V / VREF = A / (A + B + C_T)
```

With D0 = 1, C_T and C_A both couple TOP to V1, where C_B goes to VREF and C_C to VSS. With l = C_T + C_A and S = l + C_B + C_C, the balance on both nodes is

```
(A + B + l) V - l V1 = A VREF
S V1 - l V           = C_B VREF
V / VREF             = (A S + l C_B) / ((A + B + l) S - l^2)
```

At nominal values (A = a, A + B = M - 1, l = 2, S = 4) the two cases give a/M and (2a + 1)/(2M), which is Eq. 5. In both cases the nominal level f equals k/2^N. Differentiating and then setting nominal values gives the sensitivities below.

| Capacitor | D0 = 0 | D0 = 1 |
|---|---|---|
| C_k | (d_k - f)/M | (d_k - f)/M |
| C_T | -f/M | (M - 2a - 1)/(8M²) |
| C_A | 0 | (M - 2a - 1)/(8M²) |
| C_B | 0 | (3M - 2a - 1)/(8M²) |
| C_C | 0 | -(M + 2a + 1)/(8M²) |

A level depends only on ratios of capacitances, so the sum over groups of n_g s_k,g must vanish at every code. It does. With D0 = 1 the binary groups sum to (2a + 1 - M)/(2M²) and the four units to (M - 2a - 1)/(2M²).

## Levels of the conventional array

Bit i drives 2^i units (i = 0 to N-1), and one termination unit sits on VSS, for 2^N units in all.

```
V / VREF = A / 2^N
s_k,i    = (d_i - k/2^N) / 2^N
s_k,term = -(k/2^N) / 2^N
```

## End-point fit

The fit is the one of the architecture plan, section Behavioural model. In both arrays V(0) is zero for any capacitor values, because no capacitor is then driven to VREF. With V(k)/VREF = k/2^N + Σ s_k,g δ_g and terms of first order only, the fit gives

```
c_INL(k, g) = 2^N (s_k,g - (k/F) s_F,g)
c_DNL(k, g) = 2^N (s_k+1,g - s_k,g - s_F,g / F)
sigma²      = σ_u² Σ_g n_g c(g)²
```

where c is the change in LSB per C0 of error in group g, and DNL(k) is the step from code k to k + 1.

For a binary group the fit simplifies in both arrays. A group of the proposed array has c_INL = 2(d_g - k/F) at every code, and a group of the conventional array has d_i - k/F. The factor 2 appears because the proposed binary array spans VREF with M units where the conventional one uses 2M, so each of its units weighs 2 LSB.

## The conventional array in closed form

The termination unit has c_INL = -k/2^N + (k/F)(F/2^N) = 0. It changes only the gain, which the fit removes. With Σ 2^i d_i = k and Σ 2^i = F, the INL is then

```
sigma²_INL(k) = σ_u² Σ_i 2^i (d_i - k/F)² = σ_u² k (F - k) / F
```

This is exact at first order, not an approximation. The DNL coefficient of bit i is Δd_i - 1/F, and the step from k to k + 1 switches 2^(j+1) - 1 units, where j is the lowest set bit of k + 1. This gives

```
sigma²_DNL(k) = σ_u² (2^(j+1) - 1 - 1/F)
```

The largest value is at midcode (k = M - 1, j = N - 1), where sigma² = σ_u² (F - 1/F). The midcode_dnl_approx function drops the 1/F and returns σ_u sqrt(2^N - 1).

## Midcode DNL of the proposed array

The DNL sigma of the proposed array is also largest at the step from M - 1 to M. Code M - 1 is odd, with a = M/2 - 1 and D0 = 1, so C_1 to C_(N-2) are on VREF, C_(N-1) is on VSS and the series units make the last half LSB. Code M has a = M/2 and D0 = 0, so C_(N-1) alone is on VREF, C_T is on VSS and V1 is cut off. Every group switches, and the table gives each coefficient in LSB per C0 of error.

| Group | Units | c at midcode | Leading term |
|---|---|---|---|
| C_(N-1) | M/2 | 2 - 2/F | 2 |
| C_1 to C_(N-2) | M/2 - 1 | -2 - 2/F | -2 |
| C_T | 1 | -1 - 1/(4M) + (M - 1)/(4MF) | -1 |
| C_A | 1 | -1/(4F) | 0 |
| C_B | 1 | -(2M + 1)/(4M) - (M + 1)/(4MF) | -1/2 |
| C_C | 1 | (2M - 1)/(4M) + (3M - 1)/(4MF) | 1/2 |

The binary groups contribute 4(M - 1). At code M, C_T is the termination unit of the (N-1)-bit array at half scale, so its error moves the level by -2f = -1 LSB. At code M - 1, C_B and C_C set V1 near VREF/2, which makes the half LSB, and each moves it by half an LSB. The leading terms therefore sum to 4(M - 1) + 1 + 1/4 + 1/4 = 4M - 2.5, and

```
sigma_DNL(M - 1) ≈ 2 σ_u sqrt(2^(N-1) - 0.625)
```

which is what midcode_dnl_approx returns for the proposed array. The remainder falls as 1/M.

As a worked example we take N = 4 (M = 8, F = 15). In the order of the table the coefficients are 56/30, -64/30, -30.5/30, -0.5/30, -16.5/30 and 15.5/30, so

```
sigma² / σ_u² = (4·56² + 3·64² + 30.5² + 0.5² + 16.5² + 15.5²) / 30² = 26275/900 = 29.1944
sigma         = 5.403 σ_u
```

The approximation gives 2 sqrt(7.375) σ_u = 5.431 σ_u, 0.5 % high. The table compares closed_form with the approximation at midcode, in units of σ_u.

| N | Proposed, closed form | Proposed, approximation | Conventional, closed form | Conventional, approximation | Ratio of closed forms |
|---|---|---|---|---|---|
| 4 | 5.4032 | 5.4314 | 3.8644 | 3.8730 | 1.3982 |
| 6 | 11.1995 | 11.2027 | 7.9363 | 7.9373 | 1.4112 |
| 8 | 22.5717 | 22.5721 | 15.9686 | 15.9687 | 1.4135 |
| 10 | 45.2272 | 45.2272 | 31.9844 | 31.9844 | 1.4140 |

For N = 4 to 10 we also checked that midcode holds the largest DNL sigma of both arrays. The INL of the proposed array has no such short form, because C_T to C_C enter at every code. Its binary groups alone give close to twice the conventional variance, and the full variance differs from 2 k (F - k)/F σ_u² by between -1.25 and +1.75 σ_u² at every code for N = 4 to 10.

## The two arrays compared

At N = 8 and σ_u = 0.4 %, closed_form gives the figures below.

| Array | Largest sigma DNL (LSB) | at step | Largest sigma INL (LSB) | at code |
|---|---|---|---|---|
| proposed | 0.0903 | 127 to 128 | 0.0452 | 128 |
| conventional | 0.0639 | 127 to 128 | 0.0319 | 127 |

The proposed array is worse by about sqrt(2) because it spans the same VREF with half the units. At midcode M - 1 units switch with a weight of 2 LSB each, a variance of about 2 · 2^N, against 2^N - 1 units of 1 LSB in the conventional array. The four series units add only about 1.5 σ_u². For the same DNL sigma the proposed array therefore needs a unit sigma smaller by sqrt(2). Where mismatch scales as one over the square root of the area, that is a unit of twice the area, so the area saving of the proposed array holds only where the unit is sized by something other than mismatch.

The figures in this note were made with the project's virtual environment from the repository root, for example

```
.venv/bin/python -c "from gilcap.dac.sigma import closed_form; print([(k, *(float(round(s.max(), 4)) for s in closed_form(k, 8, 0.004))) for k in ('proposed', 'conventional')])"
```

which prints the largest sigma INL and DNL of each array at N = 8. The midcode table and the INL bounds came from the same closed_form and midcode_dnl_approx calls at σ_u = 1, compared with the formulas above.

## Checks

The tests in tests/test_sigma.py hold the closed form against independent figures:

- the N = 4 midcode DNL of the proposed array against the hand calculation above,
- the N = 4 conventional INL at code 7 against sqrt(7 · 8/15) σ_u,
- midcode_dnl_approx against closed_form at N = 10 within 0.2 %, with the largest DNL sigma at midcode,
- closed_form against a Monte Carlo of the charge model at N = 4 (4000 samples, seed 3, σ_u = 0.4 %, every code applied from reset) within 6 % at every code, for both arrays.

The study report made by `make study` ("The paper's own study of the proposed array", section Closed-form sigma against Monte Carlo) compares the largest closed-form sigma of INL and DNL with a Monte Carlo of the model for both arrays at N = 4, 8 and 10.
