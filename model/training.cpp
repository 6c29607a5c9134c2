#include "training.h"

#include <deque>

namespace hesvar {

int latency_words(const Characterisation& characterisation) {
    return characterisation.latency_bits < 0 ? 0 : (characterisation.latency_bits + 31) / 32;
}

Training train(Receiver& receiver, LogicLoop& logic, long words) {
    Training t;
    t.trace.reserve(size_t(words));
    t.states.reserve(size_t(words));
    logic.reset();
    receiver.restart();

    // the deserialiser's latency, in whole words, between the slicers and the logic
    std::deque<Word> pipeline(size_t(latency_words(receiver.characterisation())), Word{});
    for (long word = 0; word < words; ++word) {
        receiver.set_codes(logic.codes());
        pipeline.push_back(receiver.next_word());
        Word w = pipeline.front();
        pipeline.pop_front();
        logic.step(w.data, w.err);
        t.trace.push_back(logic.codes());
        t.states.push_back(logic.state());
    }
    t.final = t.trace.empty() ? logic.codes() : t.trace.back();
    t.state = logic.state();
    t.locked = logic.locked();
    t.failed = logic.failed();

    // frozen codes after a failure look settled, so a run that ends outside mission mode never converged
    const int mission = 7;
    t.lms_words = t.state == mission && t.locked && !t.failed ? lms_words(t.trace) : words;
    return t;
}

}  // namespace hesvar
