#include <dlfcn.h>

#include <cmath>
#include <cstdio>
#include <deque>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "codes_io.h"
#include "logic_loop.h"
#include "rx_core.h"
#include "training.h"

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

using namespace hesvar;

namespace {

const char* const root_name = "hesvar_rx";
const size_t impulse_span = 4096;
const long ignore_bits = 64;  // Ignore_Bits in hesvar_rx.ami

// parameter string

struct Node {
    std::string name;
    std::string value;
    bool quoted = false;
    bool branch = false;
};

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    // the root's leaves; a branch below the root is kept by name and flagged
    std::vector<Node> parse() {
        skip();
        expect('(');
        std::string root = token();
        if (root.empty()) fail("the root has no name");
        std::vector<Node> nodes;
        skip();
        while (peek() == '(') {
            ++at_;
            Node node;
            node.name = token();
            if (node.name.empty()) fail("a parameter has no name");
            skip();
            if (peek() == '(') {
                node.branch = true;
                skip_branch();
            } else if (peek() == '"') {
                node.quoted = true;
                node.value = quoted();
            } else {
                node.value = token();
                if (node.value.empty()) fail("parameter '" + node.name + "' has no value");
            }
            skip();
            if (peek() != ')') fail("parameter '" + node.name + "' has more than one value");
            ++at_;
            nodes.push_back(node);
            skip();
        }
        expect(')');
        skip();
        if (at_ != text_.size()) fail("text follows the closing parenthesis");
        return nodes;
    }

private:
    const std::string& text_;
    size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) {
        throw std::runtime_error("parameter string is garbled at character " + std::to_string(at_) + ": " + what);
    }
    char peek() const { return at_ < text_.size() ? text_[at_] : '\0'; }
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }
    void expect(char c) {
        skip();
        if (peek() != c) fail(std::string("expected '") + c + "'");
        ++at_;
    }
    std::string token() {
        skip();
        size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) && text_[at_] != '(' &&
               text_[at_] != ')' && text_[at_] != '"')
            ++at_;
        return text_.substr(start, at_ - start);
    }
    std::string quoted() {
        ++at_;
        size_t start = at_;
        while (at_ < text_.size() && text_[at_] != '"') ++at_;
        if (at_ >= text_.size()) fail("a quoted string is not closed");
        return text_.substr(start, at_++ - start);
    }
    void skip_branch() {
        int depth = 0;
        do {
            if (at_ >= text_.size()) fail("a parenthesis is not closed");
            if (text_[at_] == '(') ++depth;
            if (text_[at_] == ')') --depth;
            ++at_;
        } while (depth > 0);
        skip();
        if (peek() == '(') skip_branch();
    }
};

enum class Kind { integer, real, boolean, text };

struct Definition {
    const char* name;
    Kind kind;
    double low;
    double high;
    const char* fallback;
};

const Definition definitions[] = {
    {"corner", Kind::text, 0, 0, "tt"},
    {"char_file", Kind::text, 0, 0, ""},
    {"adapt", Kind::boolean, 0, 1, "True"},
    {"ctle_code", Kind::integer, 0, 7, "5"},
    {"gain_code", Kind::integer, 0, 63, "48"},
    {"h1_code", Kind::integer, -31, 31, "12"},
    {"h2_code", Kind::integer, -31, 31, "0"},
    {"ref_data_even", Kind::integer, -128, 127, "0"},
    {"ref_data_odd", Kind::integer, -128, 127, "0"},
    {"ref_error_even", Kind::integer, -128, 127, "40"},
    {"ref_error_odd", Kind::integer, -128, 127, "40"},
    {"auto_phase", Kind::boolean, 0, 1, "True"},
    {"clock_phase_ps", Kind::real, 0, 142.857142857, "66"},
    {"tx_level_mv", Kind::real, 1, 2000, "400"},
    {"train_words", Kind::integer, 1000, 1000000, "250000"},
    {"seed", Kind::integer, 1, 2147483647, "1"},
};

const char* const corners[] = {"tt", "ss", "ff"};

struct Settings {
    std::map<std::string, std::string> values;
    std::vector<std::string> problems;  // garbled or out of range: Init fails
    std::vector<std::string> notes;     // missing or unknown: defaults used

    double number(const std::string& name) const { return std::strtod(values.at(name).c_str(), nullptr); }
    int integer(const std::string& name) const { return int(std::lround(number(name))); }
    bool boolean(const std::string& name) const { return values.at(name) == "True"; }
    const std::string& text(const std::string& name) const { return values.at(name); }
};

Settings read_settings(const char* parameters) {
    Settings s;
    std::vector<Node> nodes;
    try {
        if (!parameters) throw std::runtime_error("no parameter string");
        nodes = Parser(parameters).parse();
    } catch (const std::exception& error) {
        s.problems.push_back(error.what());
    }

    std::map<std::string, Node> given;
    for (const auto& node : nodes) {
        if (given.count(node.name)) s.problems.push_back("parameter '" + node.name + "' is given twice");
        given[node.name] = node;
    }
    for (const auto& [name, node] : given) {
        bool known = false;
        for (const auto& d : definitions) known = known || name == d.name;
        if (!known) s.notes.push_back("parameter '" + name + "' is unknown and ignored");
    }

    for (const auto& d : definitions) {
        auto found = given.find(d.name);
        if (found == given.end()) {
            if (s.problems.empty()) s.notes.push_back(std::string("parameter '") + d.name + "' is missing, default " + d.fallback + " used");
            s.values[d.name] = d.fallback;
            continue;
        }
        const Node& node = found->second;
        std::string value = node.value;
        std::string problem;
        if (node.branch) {
            problem = "is a branch, not a value";
        } else if (d.kind == Kind::text) {
            if (!node.quoted) problem = "'" + value + "' is not a quoted string";
        } else if (d.kind == Kind::boolean) {
            if (value != "True" && value != "False") problem = "'" + value + "' is not True or False";
        } else {
            char* end = nullptr;
            double x = std::strtod(value.c_str(), &end);
            if (node.quoted || value.empty() || *end != '\0' || !std::isfinite(x))
                problem = "'" + value + "' is not a number";
            else if (d.kind == Kind::integer && x != std::floor(x))
                problem = "'" + value + "' is not an integer";
            else if (x < d.low || x > d.high) {
                std::ostringstream range;
                range << "'" << value << "' is outside " << d.low << " to " << d.high;
                problem = range.str();
            }
        }
        if (std::string(d.name) == "corner" && problem.empty()) {
            bool listed = false;
            for (auto c : corners) listed = listed || value == c;
            if (!listed) problem = "'" + value + "' is not tt, ss or ff";
        }
        if (!problem.empty()) {
            s.problems.push_back(std::string("parameter '") + d.name + "' " + problem);
            value = d.fallback;
        }
        s.values[d.name] = value;
    }
    return s;
}

std::string join(const std::vector<std::string>& items) {
    std::string out;
    for (const auto& item : items) out += (out.empty() ? "" : "; ") + item;
    return out;
}

std::string library_folder() {
    Dl_info info{};
    if (dladdr(reinterpret_cast<void*>(&library_folder), &info) && info.dli_fname) {
        std::string path = info.dli_fname;
        auto slash = path.rfind('/');
        return slash == std::string::npos ? "." : path.substr(0, slash);
    }
    return ".";
}

// model instance

struct Instance {
    std::string message;
    std::string parameters_out;
    bool ready = false;

    std::unique_ptr<Receiver> receiver;
    std::unique_ptr<LogicLoop> logic;
    Codes codes;
    double phase = 0;
    bool adapt = false;
    double ui = 0;
    double dt = 0;

    // getwave state
    std::map<int, std::vector<double>> impulses;
    std::vector<double> history;  // every input sample is written twice, so a window is always contiguous
    size_t newest = 0;
    long sample = 0;
    long decision = 0;
    std::array<int, 2> decisions{-1, -1};
    uint32_t data = 0;
    uint32_t err = 0;
    int bit = 0;
    std::deque<std::pair<uint32_t, uint32_t>> pipeline;  // the deserialiser's latency in words
    Convergence convergence;  // every word from reset, Init's training first
    long words = 0;
    double last_value = 0;
    double last_time = 0;

    const std::vector<double>& impulse() {
        int key = codes.boost * gain_codes + codes.gain;
        auto found = impulses.find(key);
        if (found == impulses.end())
            found = impulses.emplace(key, receiver->front_end_impulse(codes.boost, codes.gain, dt, impulse_span)).first;
        return found->second;
    }

    double instant(long n) const {
        // even decisions on ckp plus the even delay, odd ones a ui later plus the odd delay
        const auto& c = receiver->characterisation();
        int half = int(n & 1);
        return phase + double(n) * ui + c.clock_delay[size_t(half)];
    }
};

std::mutex registry_lock;
std::set<Instance*> registry;

std::string codes_text(const Codes& c) {
    std::ostringstream out;
    out << "(boost " << c.boost << ")(gain " << c.gain << ")(h1 " << c.h1 << ")(h2 " << c.h2 << ")";
    for (int s = 0; s < 4; ++s) out << "(ref_" << slicer_names[s] << " " << c.ref[s] << ")";
    return out.str();
}

Codes fixed_codes(const Settings& s) {
    Codes c;
    c.boost = s.integer("ctle_code");
    c.gain = s.integer("gain_code");
    c.h1 = s.integer("h1_code");
    c.h2 = s.integer("h2_code");
    c.ref[data_even] = s.integer("ref_data_even");
    c.ref[data_odd] = s.integer("ref_data_odd");
    c.ref[error_even] = s.integer("ref_error_even");
    c.ref[error_odd] = s.integer("ref_error_odd");
    return c;
}

Pulse pulse_from_impulse(const double* impulse, long length, double dt, double ui, double level) {
    // a bit of the driver's one level is the impulse integrated over the last ui
    std::vector<double> integral(size_t(length) + 1, 0.0);
    for (long i = 0; i < length; ++i) integral[size_t(i) + 1] = integral[size_t(i)] + impulse[i] * dt;
    auto at = [&](double t) {
        double x = t / dt;
        if (x <= 0) return 0.0;
        if (x >= double(length)) return integral.back();
        size_t i = size_t(x);
        return integral[i] + (x - double(i)) * (integral[i + 1] - integral[i]);
    };
    Pulse p;
    p.dt = dt;
    p.v.resize(size_t(length));
    for (long i = 0; i < length; ++i) {
        double t = double(i + 1) * dt;
        p.v[size_t(i)] = level * (at(t) - at(t - ui));
    }
    return p;
}

void initialise(Instance& m, double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                double bit_time, const char* parameters) {
    Settings s = read_settings(parameters);
    std::vector<std::string> problems = s.problems;
    if (!impulse_matrix || row_size < 8) problems.push_back("the impulse response is missing or shorter than 8 samples");
    if (!(sample_interval > 0) || !(bit_time > 0) || !std::isfinite(sample_interval) || !std::isfinite(bit_time))
        problems.push_back("sample_interval and bit_time must be positive");
    else if (bit_time < 2 * sample_interval)
        problems.push_back("bit_time is less than two sample intervals");
    if (aggressors < 0) problems.push_back("the number of aggressors is negative");

    std::unique_ptr<Receiver> receiver;
    if (problems.empty()) {
        std::string path = s.text("char_file");
        if (path.empty()) path = library_folder() + "/hesvar_" + s.text("corner") + ".char";
        try {
            Characterisation c = read_characterisation(path);
            if (c.corner != s.text("corner"))
                problems.push_back("parameter 'corner' is " + s.text("corner") + " but " + path + " is " + c.corner);
            if (std::fabs(c.ui - bit_time) > 1e-3 * c.ui) {
                std::ostringstream text;
                text << "bit_time " << bit_time << " s differs from the characterised ui " << c.ui << " s";
                problems.push_back(text.str());
            }
            if (problems.empty()) {
                Pulse pulse = pulse_from_impulse(impulse_matrix, row_size, sample_interval, bit_time,
                                                 s.number("tx_level_mv") * 1e-3);
                receiver = std::make_unique<Receiver>(std::move(c), std::move(pulse));
            }
        } catch (const std::exception& error) {
            problems.push_back(std::string("characterisation: ") + error.what());
        }
    }
    if (!problems.empty()) {
        m.message = "hesvar_rx: Init failed: " + join(problems);
        if (!s.notes.empty()) m.message += "; " + join(s.notes);
        m.parameters_out = std::string("(") + root_name + " (status \"error\"))";
        return;
    }

    const auto& c = receiver->characterisation();
    m.ui = c.ui;
    m.dt = sample_interval;
    m.adapt = s.boolean("adapt");
    m.phase = s.boolean("auto_phase") ? receiver->best_phase() : s.number("clock_phase_ps") * 1e-12;
    receiver->set_clock_phase(m.phase);
    receiver->set_noise(c.noise_rms, uint64_t(s.integer("seed")));

    Codes codes = fixed_codes(s);
    std::unique_ptr<LogicLoop> logic;
    Training t;
    if (m.adapt) {
        logic = std::make_unique<LogicLoop>();
        t = train(*receiver, *logic, s.integer("train_words"));
        codes = logic->codes();
    }
    receiver->set_noise(0, 1);

    // equalised impulse for every row: the front end only, the dfe acts on decisions
    for (long row = 0; row <= aggressors; ++row) {
        double* h = impulse_matrix + row * row_size;
        std::vector<double> in(h, h + row_size);
        auto out = receiver->filter(in, sample_interval, codes.boost, codes.gain);
        for (long i = 0; i < row_size; ++i) h[i] = out[size_t(i)];
    }

    Eye eye = receiver->eye(codes, m.phase);
    StatisticalEye stat = receiver->statistical_eye(codes, m.phase);

    m.codes = codes;
    m.receiver = std::move(receiver);
    if (m.adapt) {
        // the words still inside the deserialiser reach the logic first, so it sees the model's own stream up
        // to the host's first word. The prbs7 checker then reseeds once on the host's pattern and relocks.
        m.logic = std::move(logic);
        for (const Word& w : t.pending) m.pipeline.emplace_back(w.data, w.err);
        for (const Codes& trained : t.trace) m.convergence.add(trained);
    }
    double memory = double(m.impulse().size()) * m.dt / m.ui;

    const char* status = !m.adapt ? "fixed" : t.mission() ? "converged" : "not_converged";
    std::ostringstream out;
    out.precision(6);
    out << "(" << root_name << " (status \"" << status << "\")" << codes_text(codes) << "(clock_phase_ps "
        << m.phase * 1e12 << ")(eye_height_mv " << eye.height * 1e3 << ")(stat_eye_estimate_mv " << stat.height * 1e3
        << ")";
    if (m.adapt) out << "(state " << t.state << ")(locked " << int(t.locked) << ")(failed " << int(t.failed) << ")";
    if (t.mission()) out << "(lms_words " << t.lms_words << ")";
    out << ")";
    m.parameters_out = out.str();

    std::ostringstream message;
    message.precision(4);
    message << "hesvar_rx: Init ok at " << c.corner;
    if (!m.adapt)
        message << ", fixed codes";
    else if (t.mission())
        message << ", codes trained on the model, mission mode reached";
    else
        message << ", training did not reach mission mode: state " << state_names[t.state & 0xf] << " after "
                << s.integer("train_words") << " words, failure cause " << t.cause << " (" << cause_names[t.cause & 7]
                << ")";
    message << "; noise-free eye " << eye.height * 1e3 << " mV; statistical eye estimate " << stat.height * 1e3
            << " mV at 1e-12 with " << stat.noise_rms * 1e3 << " mV rms noise and an assumed "
            << stat.jitter_rms * 1e12 << " ps rms clock jitter";
    if (memory > double(ignore_bits - 2))
        message << "; the front end's response at these codes lasts " << memory
                << " UI, longer than Ignore_Bits covers, so a waveform that does not start from an idle line needs "
                   "more bits ignored";
    if (!s.notes.empty()) message << "; " << join(s.notes);
    m.message = message.str();

    m.history.assign(2 * impulse_span, 0.0);
    m.ready = true;
}

void get_wave(Instance& m, double* wave, long size, double* clock_times) {
    const auto& c = m.receiver->characterisation();
    long ticks = 0;
    for (long i = 0; i < size; ++i, ++m.sample) {
        double now = double(m.sample) * m.dt;

        // front end at the codes in force
        const auto& h = m.impulse();
        const size_t span = m.history.size() / 2;
        m.newest = (m.newest + 1) % span;
        m.history[m.newest] = m.history[m.newest + span] = wave[i];
        double linear = 0;
        const double* x = m.history.data() + m.newest + span;
        for (size_t k = 0; k < h.size(); ++k) linear += h[k] * *(x - k);
        const double level = m.receiver->compress(m.codes.gain, linear);

        double h1 = m.receiver->tap_volts(0, m.codes.h1);
        double h2 = m.receiver->tap_volts(1, m.codes.h2);

        // a decision's feedback shows from the next sample on, so that a host interpolating between the two
        // samples around an instant reads what the slicers saw
        const double feedback = h1 * m.decisions[0] + h2 * m.decisions[1];

        // decisions whose instants fall inside this step
        while (m.instant(m.decision) <= now) {
            double t = m.instant(m.decision);
            double before = m.sample == 0 ? level : m.last_value;
            double fraction = m.sample == 0 ? 1 : (t - m.last_time) / m.dt;
            double summer = before + fraction * (level - before) - h1 * m.decisions[0] - h2 * m.decisions[1];
            int half = int(m.decision & 1);
            bool data = summer > m.codes.ref[half ? data_odd : data_even] * c.ref_step +
                                     c.slicer_offset[half ? data_odd : data_even];
            bool err = summer > m.codes.ref[half ? error_odd : error_even] * c.ref_step +
                                    c.slicer_offset[half ? error_odd : error_even];
            m.data |= uint32_t(data) << m.bit;
            m.err |= uint32_t(err) << m.bit;
            m.decisions[1] = m.decisions[0];
            m.decisions[0] = data ? 1 : -1;
            if (clock_times) clock_times[ticks] = t - m.ui / 2;
            ++ticks;
            ++m.decision;
            if (++m.bit == 32) {
                ++m.words;
                if (m.adapt) {
                    m.pipeline.emplace_back(m.data, m.err);
                    auto [data_word, err_word] = m.pipeline.front();
                    m.pipeline.pop_front();
                    m.logic->step(data_word, err_word);
                    m.codes = m.logic->codes();
                    m.convergence.add(m.codes);
                }
                m.data = m.err = 0;
                m.bit = 0;
            }
            h1 = m.receiver->tap_volts(0, m.codes.h1);
            h2 = m.receiver->tap_volts(1, m.codes.h2);
        }
        m.last_value = level;
        m.last_time = now;
        wave[i] = level - feedback;
    }
    if (clock_times) clock_times[ticks] = -1;

    // the host's pattern need not be prbs7, so mission mode here does not ask for the lock
    bool mission = m.adapt && m.logic->state() == mission_state && !m.logic->failed();
    const char* status = !m.adapt ? "fixed" : mission ? "converged" : "not_converged";
    std::ostringstream out;
    out << "(" << root_name << " (status \"" << status << "\")" << codes_text(m.codes) << "(words " << m.words << ")";
    if (m.adapt)
        out << "(state " << m.logic->state() << ")(locked " << int(m.logic->locked()) << ")(failed "
            << int(m.logic->failed()) << ")";
    if (mission) out << "(lms_words " << m.convergence.lms_words() << ")";
    out << ")";
    m.parameters_out = out.str();
}

}  // namespace

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char* parameters_in, char** parameters_out, void** handle, char** message) {
    Instance* m = nullptr;
    try {
        m = new Instance;
        {
            std::lock_guard<std::mutex> guard(registry_lock);
            registry.insert(m);
        }
        if (handle) *handle = m;
        initialise(*m, impulse_matrix, row_size, aggressors, sample_interval, bit_time, parameters_in);
    } catch (const std::exception& error) {
        if (m) {
            m->ready = false;
            m->message = std::string("hesvar_rx: Init failed: ") + error.what();
            m->parameters_out = std::string("(") + root_name + " (status \"error\"))";
        }
    } catch (...) {
        if (m) {
            m->ready = false;
            m->message = "hesvar_rx: Init failed";
            m->parameters_out = std::string("(") + root_name + " (status \"error\"))";
        }
    }
    if (!m) {
        if (message) *message = const_cast<char*>("hesvar_rx: Init failed: out of memory");
        return 0;
    }
    if (message) *message = const_cast<char*>(m->message.c_str());
    if (parameters_out) *parameters_out = const_cast<char*>(m->parameters_out.c_str());
    return m->ready ? 1 : 0;
}

AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** parameters_out, void* handle) {
    Instance* m = static_cast<Instance*>(handle);
    {
        std::lock_guard<std::mutex> guard(registry_lock);
        if (!registry.count(m)) return 0;
    }
    try {
        if (!m->ready || !wave || wave_size < 0) {
            if (clock_times) clock_times[0] = -1;
            if (parameters_out) *parameters_out = const_cast<char*>(m->parameters_out.c_str());
            return 0;
        }
        get_wave(*m, wave, wave_size, clock_times);
    } catch (const std::exception& error) {
        m->parameters_out = std::string("(") + root_name + " (status \"error\"))";
        m->message = std::string("hesvar_rx: GetWave failed: ") + error.what();
        if (parameters_out) *parameters_out = const_cast<char*>(m->parameters_out.c_str());
        return 0;
    }
    if (parameters_out) *parameters_out = const_cast<char*>(m->parameters_out.c_str());
    return 1;
}

AMI_EXPORT long AMI_Close(void* handle) {
    Instance* m = static_cast<Instance*>(handle);
    {
        std::lock_guard<std::mutex> guard(registry_lock);
        if (!registry.erase(m)) return 0;
    }
    delete m;
    return 1;
}
