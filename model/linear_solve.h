// =============================================================================
// linear_solve.h    Gauss-Jordan solve of a small augmented system
// =============================================================================

#pragma once

#include <cmath>
#include <utility>
#include <vector>

// Solve a x = b held as the augmented rows [a | b], with partial pivoting.
// Returns false, leaving x empty, when a pivot falls under 1e-12.
template <int N>
bool linear_solve(double (&a)[N][N + 1], std::vector<double> &x) {
    x.clear();
    for (int col = 0; col < N; ++col) {
        int pivot = col;
        for (int row = col + 1; row < N; ++row) {
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col])) {
                pivot = row;
            }
        }
        for (int m = 0; m <= N; ++m) {
            std::swap(a[col][m], a[pivot][m]);
        }
        if (std::fabs(a[col][col]) < 1e-12) {
            return false;
        }
        for (int row = 0; row < N; ++row) {
            if (row != col) {
                double factor = a[row][col] / a[col][col];
                for (int m = col; m <= N; ++m) {
                    a[row][m] -= factor * a[col][m];
                }
            }
        }
    }
    x.resize(N);
    for (int k = 0; k < N; ++k) {
        x[k] = a[k][N] / a[k][k];
    }
    return true;
}
