// Verilator reference for the lossless bench

#include <cstdio>
#include <cstring>
#include <memory>
#include <string>

#include "verilated.h"
#include "Vtaisamp_cosim.h"

// logic_in bits from 7 down, as in the wrapper
static const char *const input_names[8] = {
    "rst_n", "clk", "phi_a", "phi_b", "outp_a", "outn_a", "outp_b", "outn_b",
};

// outputs in d_cosim's order: dout[7:0], then control_n[29:0]
static std::string output_name(int index)
{
    static const char *const groups[4] = {"set_a", "clr_a", "set_b", "clr_b"};

    if (index < 8)
        return "d_dout" + std::to_string(7 - index);
    if (index == 8)
        return "dn_stop_a";
    if (index == 9)
        return "dn_stop_b";
    index -= 10;
    return std::string("dn_") + groups[index / 7] + std::to_string(6 - index % 7);
}

static int output_bit(const Vtaisamp_cosim &top, int index)
{
    if (index < 8)
        return (top.dout >> (7 - index)) & 1;
    return (top.control_n >> (29 - (index - 8))) & 1;
}

// Evaluate and print every output that changed, as d_cosim's shim does
static void step(Vtaisamp_cosim &top, int previous[38], const char *time, bool all)
{
    top.eval();
    for (int index = 0; index < 38; ++index) {
        int bit = output_bit(top, index);
        if (all || bit != previous[index])
            std::printf("%s %s %d\n", time, output_name(index).c_str(), bit);
        previous[index] = bit;
    }
}

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s VECTORS\n", argv[0]);
        return 2;
    }
    FILE *vectors = std::fopen(argv[1], "r");
    if (!vectors) {
        std::perror(argv[1]);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    Vtaisamp_cosim top{context.get()};
    int previous[38] = {0};

    // start from every input low, as the deck's operating point
    top.logic_in = 0;
    step(top, previous, "0", true);

    // apply each edge alone; the vectors keep edges 1 ps apart
    char line[256], time[64], name[64];
    int value, count = 0, number = 0;
    while (std::fgets(line, sizeof line, vectors)) {
        ++number;
        if (line[0] == '#' || line[0] == '\n')
            continue;
        if (std::sscanf(line, "%63s %63s %d", time, name, &value) != 3 || (value != 0 && value != 1)) {
            std::fprintf(stderr, "%s:%d: unreadable line\n", argv[1], number);
            return 2;
        }
        int bit = -1;
        for (int index = 0; index < 8; ++index)
            if (!std::strcmp(name, input_names[index]))
                bit = 7 - index;
        if (bit < 0) {
            std::fprintf(stderr, "%s:%d: unknown input %s\n", argv[1], number, name);
            return 2;
        }
        top.logic_in = value ? (top.logic_in | (1u << bit)) : (top.logic_in & ~(1u << bit));
        step(top, previous, time, false);
        ++count;
    }
    std::fclose(vectors);
    top.final();
    std::fprintf(stderr, "lossless_reference: %d input edges\n", count);
    return count ? 0 : 2;
}
