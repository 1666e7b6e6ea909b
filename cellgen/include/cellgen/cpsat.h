#pragma once

#include <cstdint>
#include <optional>
#include <string>
#include <vector>

namespace cellgen {

// A Boolean literal in CP-SAT's own convention: variable v is v, and its
// negation is -v - 1.
struct Lit {
  int32_t code = 0;
  Lit operator!() const { return Lit{-code - 1}; }
  int var() const { return code >= 0 ? code : -code - 1; }
  bool operator==(Lit o) const { return code == o.code; }
  bool operator!=(Lit o) const { return code != o.code; }
  bool operator<(Lit o) const { return code < o.code; }
};

// Constraints added in the placement phase belong to both models of a
// width; those added later belong to the full model alone.
enum class Phase { Placement, Full };

class BoolModel {
 public:
  BoolModel();

  Lit variable();
  Lit integer(int64_t lo, int64_t hi);  // an integer variable, as the positive literal of its index
  Lit never() const { return Lit{0}; }  // variable 0, fixed to 0
  Lit always() const { return !never(); }

  void set_phase(Phase phase) { phase_ = phase; }
  void clause(std::vector<Lit> literals);  // at least one holds
  void at_most_one(const std::vector<Lit>& literals);
  void exactly_one(const std::vector<Lit>& literals);
  // lo <= sum of coefficient * term <= hi, where a negated literal counts as 1 - x
  struct Term {
    Lit term;
    int64_t coefficient;
  };
  void linear(const std::vector<Term>& terms, int64_t lo, int64_t hi);

  // a new literal equal to the disjunction, or the one literal itself
  Lit any_of(const std::vector<Lit>& literals);
  // name holds exactly when one of the literals does
  void define_any(Lit name, const std::vector<Lit>& literals);
  // a literal that implies both, for use in clauses where it stands positive
  Lit both(Lit a, Lit b);
  // a new literal equal to the conjunction
  Lit all_of(Lit a, Lit b);

  // Sets every literal made by any_of, define_any and both from the values of
  // the literals it was made from, in the order they were made.
  void evaluate(std::vector<int64_t>& values) const;

  int variables(Phase phase) const;
  int constraints(Phase phase) const;

  // The model as a binary CpModelProto. Units are added as one-literal
  // clauses, the objective minimises the number of true literals, and the
  // hint gives CP-SAT a starting value for every variable.
  struct Extra {
    std::vector<Lit> units;
    std::vector<std::vector<Lit>> clauses;  // added to this proto alone
    std::vector<Lit> minimise;
    const std::vector<int64_t>* hint = nullptr;
  };
  std::string proto(Phase phase, const Extra& extra) const;

  // The first constraint that the values break, described, or nothing.
  std::optional<std::string> broken(Phase phase, const std::vector<int64_t>& values,
                                    const std::vector<Lit>& units = {}) const;

 private:
  enum class Kind { Clause, AtMostOne, ExactlyOne, Linear };
  struct Constraint {
    Kind kind;
    Phase phase;
    std::vector<Lit> literals;  // for Linear, positive variable references
    std::vector<int64_t> coefficients = {};
    int64_t lo = 0, hi = 0;
  };
  std::vector<Constraint> constraints_;
  struct Definition {
    Lit name;
    bool conjunction;
    std::vector<Lit> literals;
  };
  std::vector<Definition> definitions_;
  std::vector<std::pair<int64_t, int64_t>> domains_;  // by variable
  int variables_ = 0;
  int placement_variables_ = -1;  // fixed when the first full-phase variable is made
  Phase phase_ = Phase::Placement;
};

// CP-SAT through the project's wrapper, one worker, a fixed seed and a limit
// in deterministic seconds.
struct CpSatOptions {
  std::string python = IVLIFT_SOURCE_DIR "/build/venv/bin/python";  // with the pinned ortools wheel
  std::string wrapper = IVLIFT_SOURCE_DIR "/cellgen/cpsat/solve.py";
  std::string folder;  // for model and answer files; a folder of the process under the system's temporary one if empty
  unsigned seed = 7;
  double limit = 60.0;  // deterministic seconds for one check
};

struct CpSatAnswer {
  std::string status;  // OPTIMAL FEASIBLE INFEASIBLE UNKNOWN MODEL_INVALID
  double deterministic_seconds = 0.0;
  double wall_seconds = 0.0;
  double peak_mb = 0.0;
  std::vector<int64_t> values;  // for OPTIMAL and FEASIBLE
  bool solved() const { return status == "OPTIMAL" || status == "FEASIBLE"; }
};

// Reads an answer file of the wrapper; a missing, truncated or garbled file,
// or one whose values do not match the model's variables, throws with the
// file's name.
CpSatAnswer read_answer(const std::string& path, int variables);

// Writes the model, runs the wrapper and reads its answer. A wrapper that
// exits non-zero throws with its message.
CpSatAnswer run_cpsat(const std::string& model, int variables, const std::string& name, const CpSatOptions& options);

}  // namespace cellgen
