/* Model lane decisions of whole loads */

#include <math.h>
#include <stdint.h>

/*
 * Level of kerla.model.Waveform at each sample of count loads, compared with the data or the edge
 * samplers' threshold.
 * The transitions are listed by bit (edge_bit, with their sign in change), and edges_before[n]
 * counts those before bit n.
 * Times are in steps of the step response's time grid after t_on: sample s of load i sits at
 * start[i] + rows[128 i + s] + phases[4 i + segment], where the segment picks the previous or
 * this cycle's data or edge code. The decisions are written in time order as 0 and 1, and as
 * '0' and '1' with sample order[m] in place m, 128 a load. Returns 0, or -1 where a sample
 * reaches outside the bit sequence.
 */
int decide(int count, const double *start, const double *rows, const double *phases,
           const int64_t *edges_before, const int64_t *edge_bit, const double *change,
           const double *base, int64_t size, int span, int grid, int origin,
           const double *step, const double *slope, int64_t last, double shift, double threshold,
           double edge_threshold,
           const int64_t *order, unsigned char *decisions, char *text)
{
    for (int load = 0; load < count; load++) {
        for (int sample = 0; sample < 128; sample++) {
            int segment = (sample >= 64 ? 2 : 0) + (sample % 64 >= 16 ? 1 : 0);
            double time = start[load] + rows[128 * load + sample] + phases[4 * load + segment];
            double bit_real = floor(time / grid);
            int64_t bit = (int64_t) bit_real;
            double offset = time - bit_real * grid + origin;

            if (bit - span + 1 < 1 || bit >= size)
                return -1;

            /* settled level of the bits before the taps, then one step a transition */
            double level = base[bit - span];
            for (int64_t transition = edges_before[bit - span + 1]; transition < edges_before[bit + 1];
                 transition++) {
                double edge = change[transition];
                double position = offset + (double) (bit - edge_bit[transition]) * grid - (edge < 0.0 ? shift : 0.0);
                double value;
                if (position >= (double) last) {
                    value = step[last];
                } else {
                    double held = position < 0.0 ? 0.0 : position;
                    int64_t index = (int64_t) held;
                    value = step[index] + (held - (double) index) * slope[index];
                }
                level += edge * value;
            }
            decisions[128 * load + sample] = level > (sample >= 64 ? edge_threshold : threshold);
        }
        for (int place = 0; place < 128; place++)
            text[128 * load + place] = '0' + decisions[128 * load + order[place]];
    }
    return 0;
}
